* girt headroom: the operating-point margins of every stack, clk high, mid code, zero input
.include netlist/girt_core.sp

.include benches/core_chain.cir

* replicas of the NMOS cross pair and the reset switch, for their thresholds at the operating point
vcross_drain cross_drain 0 0.6
vcross_gate cross_gate 0 0.6
vcross_source cross_source 0 0
xcross_replica cross_drain cross_gate cross_source 0 sg13_lv_nmos w=4u l=0.13u ng=1
vswitch_drain switch_drain 0 0.6
vswitch_gate switch_gate 0 0.6
vswitch_source switch_source 0 0
xswitch_replica switch_drain switch_gate switch_source 0 sg13_lv_nmos w=14u l=0.4u ng=2

* replica of one skewed gate of the output buffer with its foot on, as while clk is low
vinverter_in inverter_in 0 0.6
xinverter_p inverter_out inverter_in vdd vdd sg13_lv_pmos w=5u l=0.13u
xinverter_foot inverter_out vdd inverter_foot 0 sg13_lv_nmos w=2u l=0.13u
xinverter_n inverter_foot inverter_in 0 0 sg13_lv_nmos w=1u l=0.13u

.control
op
let supply = v(vdd)
let ptail = v(xcore.xpre.tail)
let pp = v(pp)
let pn = v(pn)
let fp = v(xcore.xlat.fp)
let fn = v(xcore.xlat.fn)
let ltail = v(xcore.xlat.tail)
let balance = v(x)
let preamp_tail_vds_mv = 1e3 * ptail
let preamp_pair_vds_mv = 1e3 * (min(pp, pn) - ptail)
let follower_source_vds_mv = 1e3 * (supply - max(fp, fn))
let latch_tail_vds_mv = 1e3 * ltail
let latch_pair_vds_mv = 1e3 * (balance - ltail)
set supply = $&supply
set ltail = $&ltail
set balance = $&balance
echo "preamp_tail_vds_mv = $&preamp_tail_vds_mv"
echo "preamp_pair_vds_mv = $&preamp_pair_vds_mv"
echo "follower_source_vds_mv = $&follower_source_vds_mv"
echo "latch_tail_vds_mv = $&latch_tail_vds_mv"
echo "latch_pair_vds_mv = $&latch_pair_vds_mv"

* constant-current threshold (100 nA per square) of the cross pair, source on the latch tail
alter vcross_source dc = $ltail
alter vcross_drain dc = $balance
dc vcross_gate $ltail $supply 1m
let cross_current = -i(vcross_drain)
meas dc cross_gate_v when cross_current=3.08e-6
let cross_vgs = cross_gate_v - $ltail
let cross_pair_off_mv = 1e3 * (cross_vgs - ($balance - $ltail))
echo "cross_pair_off_mv = $&cross_pair_off_mv"

* the same for the switch, source at the balance point
alter vswitch_source dc = $balance
alter vswitch_drain dc = $balance + 0.05
dc vswitch_gate $balance $supply 1m
let switch_current = -i(vswitch_drain)
meas dc switch_gate_v when switch_current=3.5e-6
let switch_vgs = switch_gate_v - $balance
let switch_overdrive_mv = 1e3 * ($supply - $balance - switch_vgs)
echo "switch_overdrive_mv = $&switch_overdrive_mv"

* trip point of the buffer's inverters against the reset level of x and y
dc vinverter_in 0 $supply 1m
let half_supply = 0.5 * $supply
meas dc inverter_trip_v when v(inverter_out)=half_supply
let buffer_trip_margin_mv = 1e3 * (inverter_trip_v - $balance)
echo "buffer_trip_margin_mv = $&buffer_trip_margin_mv"
.endc
.end
