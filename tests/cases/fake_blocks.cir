* Stand-ins for the five leaf blocks with answers known in closed form, for testing the benches'
* measurements. They are behavioural and noiseless except where a test sets fake_noise_r.
* The including deck sets every fake_ parameter. Those given a default here take the last .param,
* so a deck sets them after its include.

* 20 uA in, a known resistor to the supply for the power figure
.subckt girt_bias ibias vbn vbp vdd vss
rin ibias vss 10k
rvbn vbn vss 1meg
rvbp vbp vdd 1meg
rload vdd vss {fake_supply_r}
.ends

* Norton stage, pp - pn = fake_gm * fake_load_r * (inp - inn - fake_offset), tail held at 0.15 V,
* with fake_preamp_cp and fake_preamp_cn from each output to vss
.param fake_preamp_cp=0 fake_preamp_cn=0
.subckt girt_preamp inp inn outp outn vbn vbp vdd vss
vcommon common vss 0.45
rp outp common {fake_load_r} noisy=0
rn outn common {fake_load_r} noisy=0
cp outp vss {fake_preamp_cp}
cn outn vss {fake_preamp_cn}
gp common outp inp inn {fake_gm / 2}
gn outn common inp inn {fake_gm / 2}
boffsetp common outp i = -{fake_gm / 2 * fake_offset}
boffsetn outn common i = -{fake_gm / 2 * fake_offset}
vtail tail vss 0.15
.ends

* code * I_LSB from outp and (127 - code) * I_LSB from outn, bit weights from fake_w0..fake_w6
.subckt girt_trimdac outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vdd vss
bcode code vss v = (v(trim0) > 0.6 ? {fake_w0} : 0) + (v(trim1) > 0.6 ? {fake_w1} : 0)
+ + (v(trim2) > 0.6 ? {fake_w2} : 0) + (v(trim3) > 0.6 ? {fake_w3} : 0) + (v(trim4) > 0.6 ? {fake_w4} : 0)
+ + (v(trim5) > 0.6 ? {fake_w5} : 0) + (v(trim6) > 0.6 ? {fake_w6} : 0)
bsinkp outp vss i = {fake_ilsb} * v(code)
bsinkn outn vss i = {fake_ilsb} * (127 - v(code))
.ends

* x - y driven by fake_latch_gm * (inp - inn), a clk-dependent conductance between x and y,
* followers at 1.0 V, tail at 0.3 V, balance point at 0.5 V
* The conductance is linear in clk (fake_g_slope, zero at fake_g_zero) plus a step from fake_g_low
* to fake_g_high within a few picoseconds of clk crossing half the supply. fake_cubic saturates a
* regenerating pair. fake_kick is a current from x to y with clk low only, which shifts the balanced
* point, and past the fold of the cubic only a latched solution is left.
.subckt girt_latch inp inn outp outn clk vbn vbp vdd vss
vfp fp vss 1.0
vfn fn vss 1.0
vtail tail vss 0.3
vbalance balance vss 0.5
rx outp balance 1e9
ry outn balance 1e9
gx balance outp inp inn {fake_latch_gm / 2}
gy outn balance inp inn {fake_latch_gm / 2}
bconductance outp outn i = (v(outp) - v(outn)) * ({fake_g_slope} * (v(clk) - {fake_g_zero})
+ + {fake_g_low} + ({fake_g_high} - {fake_g_low}) * 0.5 * (1 + tanh((v(clk) - 0.5 * v(vdd)) / 0.01))
+ + {fake_cubic} * (v(outp) - v(outn)) * (v(outp) - v(outn)))
+ + {fake_kick} * (v(vdd) - v(clk)) / v(vdd)
rnoise outp outn {fake_noise_r}
cnoise outp outn {fake_noise_c}
.ends

* decision sampled at the falling clk edge by a master and slave pair, then an RC delay on each output
.subckt girt_outbuf inp inn clk outp outn vdd vss
bsign sign vss v = v(inp) > v(inn) ? {fake_sign} : 1 - {fake_sign}
smaster sign master clk vss track
cmaster master vss 1p
rmaster master vss 1e12
emaster master_copy vss master vss 1
bclock_low clock_low vss v = v(vdd) - v(clk)
sslave master_copy held clock_low vss track
chold held vss 1p
rleak held vss 1e12
.model track sw vt=0.6 vh=0 ron=1 roff=1e12
brawp rawp vss v = v(held) > 0.5 ? v(vdd) : 0
brawn rawn vss v = v(held) > 0.5 ? 0 : v(vdd)
rdelayp rawp slowp 1k
cdelayp slowp vss {fake_cp}
rdelayn rawn slown 1k
cdelayn slown vss {fake_cn}
ep outp vss slowp vss 1
en outn vss slown vss 1
.ends

* the encoder and test-logic load cells, as capacitors
.subckt sg13g2_nand2_1 Y A B VDD VSS
ca A VSS 2f
.ends

.subckt sg13g2_buf_8 X A VDD VSS
ca A VSS 8f
.ends
