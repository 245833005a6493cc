# The nulling zero fell below the load pole when cold at high supply

Once the mirror pole was moved (doc/notes/converter-mirror-pole.md), a larger nulling resistor looked best at the five corners, but the crossings of `make crossings` failed at cold, high supply. With Rz of 52 kOhm (l=100u), a 0.48 uA tail and a 1u/8u mirror load, the loop read 65.6 deg at fast and at least 66 deg at the other corners, and 34.6 deg at sf_cold_high, 39.7 at fs_cold_high and 45.1 at ss_cold_high (code 127, crossover 4.8 to 5.6 MHz).

Cause: the OTA's currents follow its bias diode, (VDD - V_SG)/R, and its input pair is in weak inversion, so gm1 rises with supply and with cold (4.6 uS at fs_hot_low, 10.8 uS at sf_cold_high). The master's gain rises when cold too. The second stage's gm2 follows the same bias (32 to 62 uS). The zero cancels the bank's load pole only for Rz near (1 + C_L/C_c)/gm2, which is 55 kOhm at fs_hot_low and 28 kOhm at sf_cold_high. With 52 kOhm at sf_cold_high the zero fell to about 1.5 MHz, below the load pole at 4.3 MHz, which raised the crossover by their ratio into the mirror and VR poles, and the loop gain stayed near 1 from 10 to 60 MHz.

Attempts, each with the loop deck at fast, tt, sf_cold_high and fs_hot_low in scratch copies (code 127):

1. Rz back to 36 kOhm (l=70u), 0.48 uA tail, 0.5u/4u load: sf_cold_high 56.8, fast 57.0, fs_hot_low 60.3.
2. Tail cut to 0.36 uA as well: at least 61.9 deg, but the crossover at fs_hot_low fell to 0.56 MHz, and osc at fast (3 us scratch copy) came within 0.05% of its end period only from 0.86 us after EN.
3. Input pair 30u/2u cut to 15u/2u with the 0.48 uA tail: at least 61.8 deg. The pair's 0.2 pF of gate on VR had set the VR pole (10 deg at code 127 at tt), and the smaller pair also runs less deep in weak inversion, so gm1 falls a little.

Fix: Rz stays at 36 kOhm, on the load pole at tt. The input pair is 10u/2u and the tail 0.6 uA (w=1u), 0.2 uA less than before. A nulling resistor that tracks 1/gm2 (a triode MOS) was not tried.

Results on commit fe82123, `signoff sim ... loop --samples 0`, schematic OTA and converter with the extracted bank:

| corner | pm0_deg | pm127_deg | ugf0_mhz | ugf127_mhz |
|---|---|---|---|---|
| tt | 75.5 | 68.8 | 1.47 | 1.94 |
| slow | 79.5 | 72.6 | 1.51 | 2.07 |
| fast | 68.0 | 61.0 | 1.30 | 1.67 |
| sf | 75.6 | 68.6 | 1.53 | 2.02 |
| fs | 75.6 | 69.0 | 1.42 | 1.87 |

At the ten crossings (the loop entries of benches/crossings.py) pm_deg is 61.0 to 69.1: the least at sf_hot_low (61.0) and fs_hot_low (61.5), 64.8 at ss_cold_high and 66.8 at sf_cold_high, with crossovers of 0.80 to 4.18 MHz.

## Clock after EN

A scratch copy of benches/osc.sp run to 3 us (code 64) shows the ring gone. At fast every CLK period is within 0.05% of the end period from 0.76 us after EN, where the old circuit rang near 2 MHz (-1.5% at 0.69 us, +0.48% at 0.91 us) and came within 0.05% only from 1.30 us. At tt and slow every period is within 0.05% from the first full-swing edge (0.65 and 0.82 us).

The committed osc bench on commit fe82123 read startup 0.54 to 0.82 us, first_period at least 99.74% and settle 0.54 to 0.82 us at the five corners, and 76.81 uA of supply current at tt (77.18 uA before, the README's osc run at tt with the same tolerance). The powerup bench at tt and fast met every row, with READY 1.99 and 1.62 us after the 0.5% settling time.
