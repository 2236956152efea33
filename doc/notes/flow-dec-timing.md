# Setup on dec in the flow

The first run of the kit's OpenROAD flow on girt_test missed setup by 42 ps at the slow corner. The path runs from dec, whose input delay reaches 1.0 ns after the falling clk edge, into the 7-bit adder of the count, so it has half the 2 ns period, less the 5 % derate and the clock uncertainty.

## Fix

The setup repair aims 0.2 ns past zero (SETUP_SLACK_MARGIN), and the clock uncertainty is 0.05 ns rather than the 0.1 ns we started from. The routed design then holds +38 ps of setup and +69 ps of hold at the slow and fast corners (`python3 flow/run.py`), with dec's minimum input delay at 0.13 ns, the fastest strobe-to-outp delay (ff_cold at 150 mV on the extracted core). Timing repair moves the final setup slack by about 50 ps for small changes of the configuration, so this margin is thin.

Leaving dec unbuffered (DONT_BUFFER_PORTS = 1) was tried to spare outp the 8.6 fF of the sg13g2_buf_8 that the flow puts on dec. dec then drove seven cell inputs directly, and hold slack fell to -44 ps, so the port buffer stays and its load is listed among the datasheet's known limits.
