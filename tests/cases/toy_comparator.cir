* Toy comparator for the tester's ngspice driver
* The including deck sets vdd, toy_offset, toy_step, toy_drift (V/K) and toy_garble.
* Its threshold is toy_offset + toy_drift*(temper - 27) + toy_step*(code - 63.5).

.subckt toy_comparator inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 outp outn
+ params: offset=0 step=0.4m drift=0 garble=0 supply=1.2
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6)) / {supply}
bthreshold threshold 0 v = {offset} + {drift}*(temper - 27) + {step}*(floor(v(code) + 0.5) - 63.5)
bdecision decision 0 v = v(inp) - v(inn) > v(threshold) ? 1 : 0
boutp outp 0 v = {garble} > 0.5 ? {supply}/2 : {supply}*v(decision)
boutn outn 0 v = {garble} > 0.5 ? {supply}/2 : {supply}*(1 - v(decision))
.ends toy_comparator

vinp inp 0 dc 0.6
vinn inn 0 dc 0.6
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0
vtrim6 trim6 0 dc 0
xtoy inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 outp outn toy_comparator
+ offset={toy_offset} step={toy_step} drift={toy_drift} garble={toy_garble} supply={vdd}
