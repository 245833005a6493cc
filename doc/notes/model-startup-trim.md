# The model's start-up was 12% off away from code 64

The first model took the start-up from the table at code 64 and scaled it with the trim law, as the period is scaled. The start delay is sixteen core periods, so we expected it to follow the code. The model bench at tt read a start-up error of 11.9% at 1.26 V, 76 C and code 20, while the period was within 0.31%.

Cause: only part of the start-up is counted in periods. The transistor runs at 1.2 V and 27 C read 444, 531, 631 and 814 ns from EN to the first full-swing CLK edge at codes 0, 32, 64 and 127, against settled periods of 35.3, 48.5, 62.2 and 87.5 ns. That is about 190 ns plus 7.1 periods, and the fixed part is the bank's start from its parked bias. Scaling the whole start-up by the period ratio made it too short at low codes and too long at high ones.

Fix: each trim row of the table carries a start-up ratio beside the period ratio, from the same runs at 1.2 V and 27 C, and the model interpolates both against code. The model bench at tt then read a start-up error of 0.73%, with the same period figures, and 0.32 to 3.25% at the other four corners.
