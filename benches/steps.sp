* pipit-tag gate splits of the bias string at every step, settled
* Included after the corner's header and the cells, which hold pt_bias.

* supply and reference current as the read bench makes them: 1 V over res_high_po, mirrored from VDD
VVDD vdd 0 {vdd}
VBANDGAP bandgap 0 1.0
XRREF bandgap refsense 0 sky130_fd_pr__res_high_po_0p69 l=52
VREFSENSE refsense 0 0
FREF mirrorgate 0 VREFSENSE 1
XMIRROR1 mirrorgate mirrorgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIRROR2 iref mirrorgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* logic inputs held by the sequencer's drivers; the rows' gates draw no current once settled
VSTEP0 step0 0 0
VSTEP1 step1 0 0
VPOL pol 0 {vdd}
VPD pd 0 0
XBIAS iref step0 step1 pol pd vgp vgn vdd vdd 0 pt_bias

.control
set num_threads=1

* logic high from the supply, since .param values do not reach the control section
op
let supply = v(vdd)
set high = $&supply

* step 1
alter vstep0 dc = 0
alter vstep1 dc = 0
alter vpol dc = $high
op
let split_s1_plus = v(vgp) - v(vgn)
let common_s1_plus = (v(vgp) + v(vgn)) / 2
print split_s1_plus common_s1_plus
alter vpol dc = 0
op
let split_s1_minus = v(vgp) - v(vgn)
let common_s1_minus = (v(vgp) + v(vgn)) / 2
print split_s1_minus common_s1_minus

* step 2
alter vstep0 dc = $high
alter vstep1 dc = 0
alter vpol dc = $high
op
let split_s2_plus = v(vgp) - v(vgn)
let common_s2_plus = (v(vgp) + v(vgn)) / 2
print split_s2_plus common_s2_plus
alter vpol dc = 0
op
let split_s2_minus = v(vgp) - v(vgn)
let common_s2_minus = (v(vgp) + v(vgn)) / 2
print split_s2_minus common_s2_minus

* step 3
alter vstep0 dc = 0
alter vstep1 dc = $high
alter vpol dc = $high
op
let split_s3_plus = v(vgp) - v(vgn)
let common_s3_plus = (v(vgp) + v(vgn)) / 2
print split_s3_plus common_s3_plus
alter vpol dc = 0
op
let split_s3_minus = v(vgp) - v(vgn)
let common_s3_minus = (v(vgp) + v(vgn)) / 2
print split_s3_minus common_s3_minus

* step 4
alter vstep0 dc = $high
alter vstep1 dc = $high
alter vpol dc = $high
op
let split_s4_plus = v(vgp) - v(vgn)
let common_s4_plus = (v(vgp) + v(vgn)) / 2
print split_s4_plus common_s4_plus
alter vpol dc = 0
op
let split_s4_minus = v(vgp) - v(vgn)
let common_s4_minus = (v(vgp) + v(vgn)) / 2
print split_s4_minus common_s4_minus

.endc
.end
