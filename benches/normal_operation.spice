* the macro in normal operation: the ladder's controls, the test sink in its dump, window W5
.include ladder_controls.spice
RDUMP high DUMP 50
RWSEL0 high WSEL0 50
RWSEL1 low WSEL1 50
