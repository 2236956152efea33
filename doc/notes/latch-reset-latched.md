# Reset could not break a latched state

After the PMOS cross pair was widened, the latch at ss_cold stayed latched through the whole 1 ns reset (x - y = -230 mV at its end), so every strobe after an opposite decision repeated the old one. The balance-point criterion g_sw > g_m/2 still held, but in the latched state the strong PMOS on the high side holds that node against the switch.

The reset switch went from W = 10 um to 40 um. The reset bench now reads g_sw/(g_m/2) from 2.3 (ff_cold) to 4.8 (ss_hot), and func passes every strobe that does not follow an overdrive.
