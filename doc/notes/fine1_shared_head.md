# Fine-1 tri-states on a shared head

The first fine-1 stage fed its main inverter and both tri-state inverters from one starving head and one foot. At slow the wide tri-state then moved the chain by only about 4.5 ps against 14.5 ps for the narrow one, because the shared head set most of the stage's current whichever tri-states were on.

Each inverter of the stage now has its own head and foot, sized at the coarse cell's ratio to its switching width, so a tri-state adds its own current.
