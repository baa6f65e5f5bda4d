# Icarus and functions that read module signals

The gear's kick-mean compensation first read the kick register inside a function called from a continuous assignment. Icarus re-evaluated the assignment only when the function's argument changed, so after a write of the kick units register the mean stayed at its old value, and the tracking entry bench found 60 of 60 decisions off the reference law. Synthesis does not show this, because the function is flattened into logic. Every signal a function uses is now an argument, as the gear's kick_at and mean_kick take them.
