* girt_trimdac: 7-bit binary current-steering trim DAC into the preamplifier outputs
.subckt girt_trimdac outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vdd vss

* reference copy
* The copy keeps the bias unit's 4u finger because narrower l=1u fingers run 10 to 35 % low, by an
* amount that changes with corner. A cascode holds its drain just under vbn, since an l=1u device gains
* about 8 % per 200 mV of VDS and would otherwise follow vdd through the PMOS diode.
XMcopy copy vbn vss vss sg13_lv_nmos w=4u l=1u ng=1             ; half a bias unit, same finger
XMcascode fold cascode copy vss sg13_lv_nmos w=14u l=0.5u ng=2  ; about the density of XMbiastop
XMfold fold fold vdd vdd sg13_lv_pmos w=72u l=4u ng=18          ; low VSG for cascode headroom at ss_cold
XMfeed unit fold vdd vdd sg13_lv_pmos w=16u l=4u ng=4           ; 4 of 18 fingers, long L against the VSD step

* cascode gate
XMbiascopy cascode_fold vbn vss vss sg13_lv_nmos w=0.8u l=1u ng=1        ; 2 uA, only sets a gate voltage
XMbiasfold cascode_fold cascode_fold vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; turns the copy round
XMbiasfeed cascode cascode_fold vdd vdd sg13_lv_pmos w=2u l=2u ng=1      ; 1:1 into the diode stack
XMbiastop cascode cascode cascode_base vss sg13_lv_nmos w=2u l=0.5u ng=1  ; one cascode VGS above the base
XMbiasbase cascode_base cascode_base vss vss sg13_lv_nmos w=3u l=1u ng=1 ; a quarter of the bias unit density, copy sits 20 to 70 mV under vbn

* unit diode
* Five fingers take the 2.3 uA feed. The sinks sit at 0.35 to 0.75 V against about 0.33 V on the diode,
* which adds about 5 % at 0.55 V and lands the step near 0.48 uA.
XMunit unit unit vss vss sg13_lv_nmos w=5u l=8u ng=5            ; five 1u x 8u fingers, about 0.48 uA a unit

* binary sinks
XMsink0 tail0 unit vss vss sg13_lv_nmos w=1u l=8u ng=1     ; 1 unit, 8 um2 for matching, long L against VDS
XMsink1 tail1 unit vss vss sg13_lv_nmos w=2u l=8u ng=2     ; 2 units
XMsink2 tail2 unit vss vss sg13_lv_nmos w=4u l=8u ng=4     ; 4 units
XMsink3 tail3 unit vss vss sg13_lv_nmos w=8u l=8u ng=8     ; 8 units
XMsink4 tail4 unit vss vss sg13_lv_nmos w=16u l=8u ng=16   ; 16 units
XMsink5 tail5 unit vss vss sg13_lv_nmos w=32u l=8u ng=32   ; 32 units
XMsink6 tail6 unit vss vss sg13_lv_nmos w=64u l=8u ng=64   ; 64 units

* steering switches
* Switches are kept small because their drains load the preamplifier outputs, and the long sinks
* hardly notice the few millivolts of extra drop on the wide bits.
XMoutp0 outp trim0 tail0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMoutn0 outn trim0_n tail0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMoutp1 outp trim1 tail1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMoutn1 outn trim1_n tail1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMoutp2 outp trim2 tail2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMoutn2 outn trim2_n tail2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMoutp3 outp trim3 tail3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoutn3 outn trim3_n tail3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoutp4 outp trim4 tail4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMoutn4 outn trim4_n tail4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMoutp5 outp trim5 tail5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMoutn5 outn trim5_n tail5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMoutp6 outp trim6 tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMoutn6 outn trim6_n tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1

* code complements
XMinvp0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; static, small
XMinvn0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, small
XMinvp1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; static, small
XMinvn1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, small
XMinvp2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; static, small
XMinvn2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, small
XMinvp3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; static, small
XMinvn3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, small
XMinvp4 trim4_n trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; static, small
XMinvn4 trim4_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, small
XMinvp5 trim5_n trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; static, small
XMinvn5 trim5_n trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, small
XMinvp6 trim6_n trim6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; static, small
XMinvn6 trim6_n trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, small
.ends
