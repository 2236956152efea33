* girt_preamp: NMOS pair, PMOS diode loads with bleed sources
.subckt girt_preamp inp inn outp outn vbn vbp vdd vss

* input pair, 260 uA a side
XM1 outn inp tail vss sg13_lv_nmos w=28u l=0.5u ng=4      ; near weak inversion for a low VGS at ss_cold, W*L = 14 um2
XM2 outp inn tail vss sg13_lv_nmos w=28u l=0.5u ng=4

* tail
XMt tail vbn vss vss sg13_lv_nmos w=208u l=1u ng=52       ; 520 uA, 26 bias units, for a 1 ns recovery from 125 mV

* diode loads
XM3 outn outn vdd vdd sg13_lv_pmos w=9u l=0.3u ng=3       ; gm near gm1/3, small for the output pole
XM4 outp outp vdd vdd sg13_lv_pmos w=9u l=0.3u ng=3

* bleed sources
XM5 outn vbp vdd vdd sg13_lv_pmos w=28u l=0.25u ng=6      ; about 100 uA, so the diodes run at a low overdrive
XM6 outp vbp vdd vdd sg13_lv_pmos w=28u l=0.25u ng=6
.ends
