* girt nodesets: the girt-level nets, the bias input and the outputs, set from an operating point
* A deck that includes this measures one operating point, sets each girt_start_ parameter to its net's
* level with alterparam and resets, after which every operating point starts from there. Until then
* the nodesets sit at half the supply, where they steer nothing.
.param girt_start_x={vdd/2} girt_start_y={vdd/2} girt_start_pp={vdd/2} girt_start_pn={vdd/2}
+ girt_start_vbn={vdd/2} girt_start_vbp={vdd/2} girt_start_ibias={vdd/2} girt_start_outp={vdd/2} girt_start_outn={vdd/2}
.nodeset v(xdut.x)={girt_start_x} v(xdut.y)={girt_start_y} v(xdut.pp)={girt_start_pp} v(xdut.pn)={girt_start_pn}
+ v(xdut.vbn)={girt_start_vbn} v(xdut.vbp)={girt_start_vbp} v(ibias)={girt_start_ibias}
+ v(outp)={girt_start_outp} v(outn)={girt_start_outn}
