* Stand-in bias block: each line a unit diode fed by a known current, so a unit replica at the
* diode's voltage carries exactly that current. The including deck sets fake_in and fake_ip.
.subckt girt_bias ibias vbn vbp vdd vss
rin ibias vss 10k
inmos vdd vbn {fake_in}
xnmos vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
ipmos vbp vss {fake_ip}
xpmos vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4
.ends
