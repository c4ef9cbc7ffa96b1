# Cascode gate pads too close on metal1

The first drawn opamp failed DRC with eight M1.b errors (metal1 space 0.18 um) in the cascode row.
At l = 0.2 um the kit's MOS generator draws each finger's poly contact with a 0.43 um metal1 pad, and two fingers of one unit sit 0.58 um apart, which leaves 0.15 um between the pads.
The rows with l = 0.3 um and more keep at least 0.25 um and passed.
Every 0.2 um unit (the stage 1 and CMFB cascodes) has one gate net, so these units are now drawn with the generator's joined gates (conn_gates 1), which merges the pads into one metal1 bar.
The row then passed DRC.
