pt_power testbench: power-down leakage, wake-up and VDDV droop under a 400 MHz read load

* Standalone this runs at tt and ngspice's default 27 C. Run through signoff, the corner's models,
* temperature and vdd replace the .lib line and the default below.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tr=50p tpd=20n tload=250n
.option seed=1
.include design/pt_power.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* PD through 1 kOhm, falls at tpd
VPDS PDS 0 PWL(0 {vdd} {tpd} {vdd} {tpd+tr} 0)
RPD PDS PD 1k

* block
XP PD VDD VDDV VSS pt_power

* macro load: a steady 0.1 mA, and from tload a 5 mA triangle every 2.5 ns
* (0.5 pC a cycle for the sense amplifiers and clocked logic, 0.3 mA in all)
RLOAD VDDV VSS {vdd/0.1m}
ILOAD VDDV VSS PULSE(0 5m {tload} 100p 100p 1p 2.5n)

.save v(VDD) v(VDDV) v(PD) i(VDD)

.control
set num_threads=1
tran 2p 320n 0 20p

* header leakage from VDD, VDDV held low by the load
meas tran ileak avg i(VDD) from=2n to=18n
let pd_na = -ileak * 1e9

* wake-up, PD falling to VDDV at 99 % of VDD
meas tran vs find v(VDD) at=1n
let half = vs / 2
let v99 = 0.99 * vs
meas tran tpdf when v(PD)=$&half fall=1
meas tran t99 when v(VDDV)=$&v99 rise=1
let wake_ns = (t99 - tpdf) * 1e9

* droop over the last 20 load cycles
let vdrop = v(VDD) - v(VDDV)
meas tran dropavg avg vdrop from=270n to=320n
meas tran droppk max vdrop from=270n to=320n
meas tran iavg avg i(VDD) from=270n to=320n
let avg_mv = dropavg * 1000
let peak_mv = droppk * 1000
let load_ma = -iavg * 1000

echo "pd_na = $&pd_na"
echo "wake_ns = $&wake_ns"
echo "avg_mv = $&avg_mv"
echo "peak_mv = $&peak_mv"
echo "load_ma = $&load_ma"
rusage time
.endc

.end
