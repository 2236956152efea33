# Reset switch at slow NMOS, fast PMOS

The reset switch went from 40 µm / 0.13 µm to a longer device to meet the 150 mV overdrive at the balance point, because sg13_lv's threshold falls with length. At 24 µm / 0.3 µm the five corners passed, but the crossing run found func at 6 of 8 with slow NMOS, fast PMOS, 1.32 V and 85 °C, where the switch ratio had fallen to 1.77 and the latch no longer cleared a full decision, and the overdrive there was 144 mV.

At 36 µm / 0.4 µm the schematic passed every crossing, but the extracted core failed the first strobe after an overdrive at the same crossing, because the drawn x and y carry 26 fF each against the 5 fF estimate and the reset left 1.9 mV of the last decision at the strobe. The switch is now 48 µm / 0.4 µm, and func passes all four skews on the extracted core (doc/crossings.md). A stronger switch lowers the track gain A_t, and the noise bound rose by about 2 % with each step.
