* girt_trimdac block deck: every code at three output levels

* corner (mos_ss or mos_ff, 1.08 or 1.32 V, -20 or 85 C for the others)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

.include ../../netlist/girt_bias.sp
.include ../../netlist/girt_trimdac.sp

* bias from the bench current
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias vbn vbp vdd 0 girt_bias

* DAC on its own supply so its current can be read
vdac vdac 0 {vdd}
xdac outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vdac 0 girt_trimdac

* preamplifier outputs held
voutp outp 0 0.55
voutn outn 0 0.55

* code pins
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set nobreak

op
let supply = v(vdd)
set supply = "$&supply"
let copy_vds = @n.xdac.xmcopy.nsg13_lv_nmos[vds]
let copy_mV = (copy_vds - @n.xdac.xmcopy.nsg13_lv_nmos[vdss]) * 1e3
let cascode_mV = (@n.xdac.xmcascode.nsg13_lv_nmos[vds] - @n.xdac.xmcascode.nsg13_lv_nmos[vdss]) * 1e3
let feed_mV = (abs(@n.xdac.xmfeed.nsg13_lv_pmos[vds]) - abs(@n.xdac.xmfeed.nsg13_lv_pmos[vdss])) * 1e3
let copy_uA = @n.xdac.xmcopy.nsg13_lv_nmos[ids] * 1e6
let unit_uA = @n.xdac.xmunit.nsg13_lv_nmos[ids] * 1e6
echo vdd $&supply V  vbn $&v(vbn) V  copy VDS $&copy_vds V  unit gate $&v(xdac.unit) V
echo copy $&copy_uA uA  unit diode $&unit_uA uA
echo VDS - VDSsat of copy $&copy_mV mV  cascode $&cascode_mV mV  feed $&feed_mV mV
destroy
setplot const

foreach level 0.35 0.55 0.75
  alter voutp dc = $level
  alter voutn dc = $level
  let sinkp = vector(128)
  let sinkn = vector(128)
  let margin = vector(128)
  let spare = vector(128)
  let foldv = vector(128)

  * all codes
  set code = 0
  repeat 128
    foreach k 0 1 2 3 4 5 6
      let drive = $supply * (floor($code / 2^$k) - 2 * floor($code / 2^($k + 1)))
      alter vtrim$k dc = $&drive
    end
    op
    let const.sinkp[$code] = -i(voutp)
    let const.sinkn[$code] = -i(voutn)

    * worst sink VDS above VDSsat
    let headroom = vector(7)
    let headroom[0] = @n.xdac.xmsink0.nsg13_lv_nmos[vds] - @n.xdac.xmsink0.nsg13_lv_nmos[vdss]
    let headroom[1] = @n.xdac.xmsink1.nsg13_lv_nmos[vds] - @n.xdac.xmsink1.nsg13_lv_nmos[vdss]
    let headroom[2] = @n.xdac.xmsink2.nsg13_lv_nmos[vds] - @n.xdac.xmsink2.nsg13_lv_nmos[vdss]
    let headroom[3] = @n.xdac.xmsink3.nsg13_lv_nmos[vds] - @n.xdac.xmsink3.nsg13_lv_nmos[vdss]
    let headroom[4] = @n.xdac.xmsink4.nsg13_lv_nmos[vds] - @n.xdac.xmsink4.nsg13_lv_nmos[vdss]
    let headroom[5] = @n.xdac.xmsink5.nsg13_lv_nmos[vds] - @n.xdac.xmsink5.nsg13_lv_nmos[vdss]
    let headroom[6] = @n.xdac.xmsink6.nsg13_lv_nmos[vds] - @n.xdac.xmsink6.nsg13_lv_nmos[vdss]
    let const.margin[$code] = vecmin(headroom)

    * supply current outside the reference branches (inverters and leakage)
    let fold = abs(@n.xdac.xmfold.nsg13_lv_pmos[ids]) + abs(@n.xdac.xmfeed.nsg13_lv_pmos[ids])
    let fold = fold + abs(@n.xdac.xmbiasfold.nsg13_lv_pmos[ids]) + abs(@n.xdac.xmbiasfeed.nsg13_lv_pmos[ids])
    let const.foldv[$code] = fold
    let const.spare[$code] = -i(vdac) - fold

    destroy
    setplot const
    let next = $code + 1
    set code = "$&next"
  end

  * sink currents in uA
  let outp_uA = sinkp * 1e6
  let outn_uA = sinkn * 1e6
  echo
  echo outp and outn at $level V
  print outp_uA outn_uA

  * summary
  let lsb = (sinkp[127] - sinkp[0]) / 127
  let stepp = (sinkp[1,127] - sinkp[0,126]) / lsb
  let stepn = (sinkn[0,126] - sinkn[1,127]) / lsb
  let total = sinkp + sinkn
  let lsb_uA = lsb * 1e6
  let full_uA = sinkp[127] * 1e6
  let zero_nA = sinkp[0] * 1e9
  let total_spread = (vecmax(total) - vecmin(total)) / lsb
  let step_max = vecmax(stepp)
  let step_min = vecmin(stepp)
  let stepn_max = vecmax(stepn)
  let stepn_min = vecmin(stepn)
  let dnl = vecmax(abs(stepp - 1))
  let headroom_mV = vecmin(margin) * 1e3
  let spare_nA = vecmax(abs(spare)) * 1e9
  let fold_uA = mean(foldv) * 1e6
  echo summary at $level V
  echo I_LSB $&lsb_uA uA  full scale $&full_uA uA  outp at code 0 $&zero_nA nA
  echo outp step $&step_min to $&step_max units  outn step $&stepn_min to $&stepn_max units  worst DNL $&dnl
  echo total spread over codes $&total_spread units
  echo worst sink VDS - VDSsat $&headroom_mV mV
  echo reference branches $&fold_uA uA  other supply current up to $&spare_nA nA
end
.endc

.end
