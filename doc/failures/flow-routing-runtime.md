# Detailed routing of notch_tuner ran for half an hour

The first flow of notch_tuner placed its 6,500 cells at 48% utilization with no padding, on the platform's routing tracks.
Pin access took 381 s on those tracks and 97 s with tracks on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5).
The detailed router's first pass then left 1,761 violations, nearly all Metal2 spacing and shorts at pin vias, and each of its passes took four minutes on two threads, so the run was stopped after 25 minutes.
The flow now places at 30% utilization with two free sites beside every cell, and the global router keeps 60% of Metal2 to Metal5 in reserve.
Pin access takes about 15 s, the first pass leaves about 900 violations, and routing ends clean after four passes in about five minutes.
A denser core (40% with the same padding) left more violations after the first pass and took longer.
