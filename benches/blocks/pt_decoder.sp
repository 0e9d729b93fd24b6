pt_decoder testbench: row select, settle and release

* Standalone this runs at tt and ngspice's default 27 C. Run through signoff, the corner's models,
* temperature and vdd replace the .lib line and the default below.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/pt_decoder.spice
.param vdd=1.8 vcm=0.8 half_step=0.019

* supplies
VDD vdd 0 {vdd}
VDDV vddv 0 {vdd}

* bias taps
VGP vgp_tap 0 {vcm+half_step}
RGP vgp_tap vgp 2k
VGN vgn_tap 0 {vcm-half_step}
RGN vgn_tap vgn 2k

* address 0, 15, 5, 10, 6, one every 10 ns
VA0 a0_source 0 PWL(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
VA1 a1_source 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
VA2 a2_source 0 PWL(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
VA3 a3_source 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
RA0 a0_source a0 1k
RA1 a1_source a1 1k
RA2 a2_source a2 1k
RA3 a3_source a3 1k

* ROW_EN high 5 ns, a cycle after each address
VEN row_en_source 0 PULSE(0 {vdd} 2.5n 100p 100p 4.9n 10n)
REN row_en_source row_en 1k

Xdecoder a0 a1 a2 a3 row_en vgp vgn
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ vddv vdd 0 pt_decoder

* row loads, sixteen cell gates and the line
VBL bitline 0 1.0
XLp0 bitline gp0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn0 bitline gn0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp1 bitline gp1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn1 bitline gn1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp2 bitline gp2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn2 bitline gn2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp3 bitline gp3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn3 bitline gn3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp4 bitline gp4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn4 bitline gn4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp5 bitline gp5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn5 bitline gn5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp6 bitline gp6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn6 bitline gn6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp7 bitline gp7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn7 bitline gn7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp8 bitline gp8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn8 bitline gn8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp9 bitline gp9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn9 bitline gn9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp10 bitline gp10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn10 bitline gn10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp11 bitline gp11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn11 bitline gn11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp12 bitline gp12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn12 bitline gn12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp13 bitline gp13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn13 bitline gn13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp14 bitline gp14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn14 bitline gn14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLp15 bitline gp15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XLn15 bitline gn15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
CWP0 gp0 0 20f $ estimated wire load, row line
CWN0 gn0 0 20f $ estimated wire load, row line
CWP1 gp1 0 20f $ estimated wire load, row line
CWN1 gn1 0 20f $ estimated wire load, row line
CWP2 gp2 0 20f $ estimated wire load, row line
CWN2 gn2 0 20f $ estimated wire load, row line
CWP3 gp3 0 20f $ estimated wire load, row line
CWN3 gn3 0 20f $ estimated wire load, row line
CWP4 gp4 0 20f $ estimated wire load, row line
CWN4 gn4 0 20f $ estimated wire load, row line
CWP5 gp5 0 20f $ estimated wire load, row line
CWN5 gn5 0 20f $ estimated wire load, row line
CWP6 gp6 0 20f $ estimated wire load, row line
CWN6 gn6 0 20f $ estimated wire load, row line
CWP7 gp7 0 20f $ estimated wire load, row line
CWN7 gn7 0 20f $ estimated wire load, row line
CWP8 gp8 0 20f $ estimated wire load, row line
CWN8 gn8 0 20f $ estimated wire load, row line
CWP9 gp9 0 20f $ estimated wire load, row line
CWN9 gn9 0 20f $ estimated wire load, row line
CWP10 gp10 0 20f $ estimated wire load, row line
CWN10 gn10 0 20f $ estimated wire load, row line
CWP11 gp11 0 20f $ estimated wire load, row line
CWN11 gn11 0 20f $ estimated wire load, row line
CWP12 gp12 0 20f $ estimated wire load, row line
CWN12 gn12 0 20f $ estimated wire load, row line
CWP13 gp13 0 20f $ estimated wire load, row line
CWN13 gn13 0 20f $ estimated wire load, row line
CWP14 gp14 0 20f $ estimated wire load, row line
CWN14 gn14 0 20f $ estimated wire load, row line
CWP15 gp15 0 20f $ estimated wire load, row line
CWN15 gn15 0 20f $ estimated wire load, row line

.control
set num_threads=1
save v(row_en) v(vddv) v(vgp_tap) v(vgn_tap) i(VGP) i(VGN)
save v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7) v(gp8) v(gp9) v(gp10) v(gp11) v(gp12) v(gp13) v(gp14) v(gp15)
save v(gn0) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(gn8) v(gn9) v(gn10) v(gn11) v(gn12) v(gn13) v(gn14) v(gn15)
save v(xdecoder.xrow0.on) v(xdecoder.xrow15.on) v(xdecoder.xrow5.on) v(xdecoder.xrow10.on) v(xdecoder.xrow6.on)
save v(xdecoder.xrow0.onb) v(xdecoder.xrow15.onb) v(xdecoder.xrow5.onb) v(xdecoder.xrow10.onb) v(xdecoder.xrow6.onb)
tran 10p 50n

let half = v(vddv)[0]/2
let target_p = v(vgp_tap)[0]
let target_n = v(vgn_tap)[0]
let step = 0
let failed = 0
let settle = 0
let release = 0
let delay = 0
let level = 0
let wrong = 0
let charge = 0

* one pass per address
foreach row 0 15 5 10 6
  let step = step + 1

  * A failed meas leaves its vector as it was, so each one starts from -1 and is checked.
  let t_on = -1
  let t_off = -1
  let t_gate_n = -1
  let t_gate_p = -1
  meas tran t_on when v(row_en)=$&half rise=$&step
  meas tran t_off when v(row_en)=$&half fall=$&step
  meas tran t_gate_n when v(xdecoder.xrow{$row}.on)=$&half rise=1 td=$&t_on
  meas tran t_gate_p when v(xdecoder.xrow{$row}.onb)=$&half fall=1 td=$&t_on
  let failed = failed + (t_on lt 0) + (t_off lt 0) + (t_gate_n lt 0) + (t_gate_p lt 0)
  let high = (time ge t_on) * (time le t_off)
  let low = (time ge t_off) * (time le t_off + 2.4n)

  * switch gates
  let delay = delay + ((t_gate_n - t_on) - delay) * ((t_gate_n - t_on) gt delay)
  let delay = delay + ((t_gate_p - t_on) - delay) * ((t_gate_p - t_on) gt delay)

  * settle to 1 %, last sample outside the band
  let outside_p = high * (abs(v(gp$row) - target_p) gt 0.01 * target_p)
  let outside_n = high * (abs(v(gn$row) - target_n) gt 0.01 * target_n)
  let t_settle = vecmax(outside_p * time) - t_on
  let settle = settle + (t_settle - settle) * (t_settle gt settle)
  let t_settle = vecmax(outside_n * time) - t_on
  let settle = settle + (t_settle - settle) * (t_settle gt settle)

  * release to 5 mV
  let above_p = low * (abs(v(gp$row)) gt 0.005)
  let above_n = low * (abs(v(gn$row)) gt 0.005)
  let t_release = vecmax(above_p * time) - t_off
  let release = release + (t_release - release) * (t_release gt release)
  let t_release = vecmax(above_n * time) - t_off
  let release = release + (t_release - release) * (t_release gt release)

  * charge drawn from the taps
  let charge_p = 1
  let charge_n = 1
  meas tran charge_p integ i(VGP) from=$&t_on to=$&t_off
  meas tran charge_n integ i(VGN) from=$&t_on to=$&t_off
  let failed = failed + (charge_p eq 1) + (charge_n eq 1)
  let q = -(charge_p + charge_n)
  let charge = charge + (q - charge) * (q gt charge)

  * every other row while ROW_EN is high
  foreach other 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $other ne $row
      let peak_p = vecmax(high * abs(v(gp$other)))
      let peak_n = vecmax(high * abs(v(gn$other)))
      let peak = peak_p + (peak_n - peak_p) * (peak_n gt peak_p)
      let level = level + (peak - level) * (peak gt level)
      let wrong = wrong + (peak gt 0.05)
    end
  end
end

* figures, withheld if any measure failed
if failed eq 0
  let settle_ns = settle * 1e9
  let release_ns = release * 1e9
  let level_mv = level * 1e3
  let delay_ns = delay * 1e9
  let charge_fc = charge * 1e15
  echo "row_settle_ns = $&settle_ns"
  echo "row_release_ns = $&release_ns"
  echo "deselected_row_mv = $&level_mv"
  echo "wrong_rows_raised = $&wrong"
  echo "decoder_delay_ns = $&delay_ns"
  echo "row_charge_fc = $&charge_fc"
else
  echo "error: $&failed measures failed, no figures printed"
end
rusage time
rusage totalcputime
.endc

.end
