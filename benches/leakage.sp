* pipit-tag power-down current with the reference still connected
.include ../design/pipit_tag.spice

* supplies: the macro's pin, and the bench's own reference
* Every node starts at 0 V and the supplies ramp up in 1 ns with PD high, which is where
* power-down leaves VDDV. The operating point of the powered-down macro took gmin stepping.
VVDD vdd 0 pwl(0 0 1n {vdd})
VBENCH bench 0 pwl(0 0 1n {vdd})

* reference current: 1 V over a res_high_po resistor, mirrored from VDD
VBANDGAP bandgap 0 1.0
XRREF bandgap refsense 0 sky130_fd_pr__res_high_po_0p69 l=52
VREFSENSE refsense 0 0
FREF mirrorgate 0 VREFSENSE 1
XMIRROR1 mirrorgate mirrorgate bench bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
VIREF bench mirrorsource 0
XMIRROR2 iref mirrorgate mirrorsource bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* inputs held through 200 Ohm, the macro in power-down
VPD pdi 0 pwl(0 0 1n {vdd})
RPD pdi pd 200
VLOW low 0 0
RCLK low clk 200
RRSTN low rstn 200
RREQ low req 200
RA0 low a0 200
RA1 low a1 200
RA2 low a2 200
RA3 low a3 200
RSTEP0 low step0 200
RSTEP1 low step1 200

XDUT vdd 0 pd rstn clk req a0 a1 a2 a3 step0 step1 iref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ done pipit_tag

* next-stage loads
CLQ0 q0 0 5f
CLM0 m0 0 5f
CLDONE done 0 5f

* The powered-down macro's floating nodes take microseconds to settle from 0 V: averaged 200 to
* 300 ns after the ramp, the current read ten times its settled value at ff and 140 nA at -40 C.
.tran 1n 4u 0 10n uic
.meas tran supply_current avg i(vvdd) from=3.5u to=4u
.meas tran reference_current avg i(viref) from=3.5u to=4u
* source currents flow into the + node, so the supply's is negative and the ammeter's positive
.meas tran pd_na param='(reference_current - supply_current) * 1e9'
* the same 1 us earlier, to show how far the current still falls
.meas tran earlier_supply avg i(vvdd) from=2.5u to=3u
.meas tran earlier_reference avg i(viref) from=2.5u to=3u
.meas tran earlier_na param='(earlier_reference - earlier_supply) * 1e9'
.end
