# Reset switch at slow NMOS, fast PMOS

The reset switch went from 40 µm / 0.13 µm to a longer device to meet the 150 mV overdrive at the balance point, because sg13_lv's threshold falls with length. At 24 µm / 0.3 µm the five corners passed, but the crossing run found func at 6 of 8 with slow NMOS, fast PMOS, 1.32 V and 85 °C, where the switch ratio had fallen to 1.77 and the latch no longer cleared a full decision, and the overdrive there was 144 mV.

The switch is now 36 µm / 0.4 µm. The ratio reads 4.8 to 5.7 at the corners and the overdrive 199 to 275 mV (`signoff sim signoff/girt.toml reset --corner C` and `headroom`), and the crossings are in doc/crossings.md. A stronger switch lowers the track gain A_t, and the noise bound rose by about 2 % with it.
