# Detector bench's fast sample 9 read early above late

Fast sample 9 of the detector bench failed on "early at 12.01 ps but late at 11.88 ps" (run det10_fast, schematic). Two cycles 0.13 ps apart read the other way round. The 0.13 ps is below the 10 ps step's resolution of one edge, so the cause may be the step or a decision of this sample's sense flop that depends on the cycle before it. It was not traced. The search counts it as a failure and no figure is given, so the sample stays a listed miss and the row static_phase_error_corners fails at fast.
