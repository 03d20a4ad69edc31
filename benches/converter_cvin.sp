Itaro converter C(VIN) sweep, wake, settling, select and power-down checks
.param itail_bench = 20u
.csparam itail_set = {itail_bench}
.csparam vdd_set = {vdd}

* supplies, and an ammeter on every pin that the converter draws current through
vsupply vdd 0 {vdd}
vmeas_dut vdd vdd_dut 0
vmeas_tail vdd vdd_tail 0
vmeas_fast ifast ifast_load 0
vmeas_slow islow islow_load 0
vdrive vdd_drive 0 {vdd}

* digital inputs through kit buffers
* en runs from the sweep's operating point, falls at 10 ns and rises again at 410 ns
ven_src en_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 410n 0 410.1n {vdd})
vtsel1_src tsel1_src 0 pwl(0 0 1160n 0 1160.1n {vdd} 1320n {vdd} 1320.1n 0)
vtsel0_src tsel0_src 0 pwl(0 0 1080n 0 1080.1n {vdd} 1160n {vdd} 1160.1n 0 1240n 0 1240.1n {vdd}
+ 1320n {vdd} 1320.1n 0)
xbuf_en en_src 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__buf_2
xbuf_tsel1 tsel1_src 0 0 vdd_drive vdd_drive tsel1 sky130_fd_sc_hd__buf_2
xbuf_tsel0 tsel0_src 0 0 vdd_drive vdd_drive tsel0 sky130_fd_sc_hd__buf_2

* tail current as the bias delivers it, zero while en is low
iitail vdd_tail itail dc {itail_bench} pwl(0 {itail_bench} 10n {itail_bench} 15n 0 410n 0 415n {itail_bench})

* vctrl: swept for the curve, then 50 mV steps at both ends of the range for settling
vctrl_src vctrl_pin 0 dc 0.9 pwl(0 0.9 520n 0.9 520.05n 0.45 600n 0.45 600.05n 0.40 680n 0.40 680.05n 0.45
+ 760n 0.45 760.05n 1.35 840n 1.35 840.05n 1.40 920n 1.40 920.05n 1.35 1000n 1.35 1000.05n 0.9)
rctrl vctrl_pin vctrl 10k

* references through their source impedance
vref_src vref_pin 0 0.9
rref vref_pin vref 1k
vtlo_src vtlo_pin 0 0.4
rtlo vtlo_pin vtlo 1k
vthi_src vthi_pin 0 1.4
rthi vthi_pin vthi 1k

xconv vdd_dut 0 en tsel1 tsel0 vctrl vtlo vthi vref itail ifast islow itaro_converter

* ring core's receiving diodes, their switches and clamps, and the mirrors on their gates
* the mirror drains sit on the bench supply, so they load the gates without loading the pins
xload_fast ifast_load gate_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_fast ifast_load en gate_fast 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xclamp_fast gate_fast en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcopy_fast vdd_drive gate_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmixer_fast vdd_drive gate_fast 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xload_slow islow_load gate_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_slow islow_load en gate_slow 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xclamp_slow gate_slow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcopy_slow vdd_drive gate_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmixer_slow vdd_drive gate_slow 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
cload_fast ifast 0 20f
cload_slow islow 0 20f

.control
set num_threads=1

* curve: one operating point every 10 mV of vctrl, en high and vctrl selected
save i(vmeas_dut) i(vmeas_tail) i(vmeas_fast) i(vmeas_slow) v(xconv.vin) v(itail)
save @m.xconv.xmux_ctrl_n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xconv.xmux_ctrl_p.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xconv.xtail_vin1.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xtail_vin1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xtail_ref1.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xtail_ref1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xfold_vin1.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xfold_vin1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xfold_ref1.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xfold_ref1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xcell_slow.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xcell_slow.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xcell_fast.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xcell_fast.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xcell_tail1.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xcell_tail1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xmirror_slow_o1.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xmirror_slow_o1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xmirror_fast_o1.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xmirror_fast_o1.msky130_fd_pr__pfet_01v8[vdsat]
dc vctrl_src 0 $&vdd_set 0.01

let ifast = i(vmeas_fast)
let islow = i(vmeas_slow)
let total = ifast + islow
if vecmin(total) lt 1e-9
  echo converter carries no current somewhere on the curve
  quit 1
end
let mix = ifast / total
let points = length(mix)
let last = points - 1

* c and its 50 mV steps up to the supply
let c_0v4 = mix[40]
let c_0v9 = mix[90]
let c_1v4 = mix[140]
let rise = mix[5, last] - mix[0, last - 5]
let c_step_min = vecmin(rise)
let monotonic = c_step_min gt -1e-3
let dc_dvin_max = vecmax(rise) / 0.05
let c_low_min = vecmin(mix[40, 140])
let c_high_max = vecmax(mix[40, 140])
let floor_ua = 1e6 * vecmin(ifast[40, 140])
let floor_slow = 1e6 * vecmin(islow[40, 140])
if floor_slow lt floor_ua
  let floor_ua = floor_slow
end

* sum of the outputs, worst deviation from its value at vref
let sum_ratio_vref = total[90] / itail_set
let itail_pin_v = v(itail)[90]
let sum_ratio_min = vecmin(total[40, 140]) / total[90]
let sum_ratio_max = vecmax(total[40, 140]) / total[90]
let sum_ratio_worst = sum_ratio_min
if (sum_ratio_max - 1) gt (1 - sum_ratio_min)
  let sum_ratio_worst = sum_ratio_max
end

* vctrl switch, worst from 0.4 to 1.4 V
let gswitch = @m.xconv.xmux_ctrl_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xconv.xmux_ctrl_p.msky130_fd_pr__pfet_01v8_lvt[gds]
let r_switch_kohm = vecmax(1 / gswitch[40, 140]) / 1000

* saturation margin of the pair, tails, folds, gain cell, its tail and the outputs, worst from 0.4 to 1.4 V
let headroom = abs(@m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin = abs(@m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xtail_vin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xtail_vin1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xtail_ref1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xtail_ref1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xfold_vin1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xfold_vin1.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xfold_ref1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xfold_ref1.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xcell_slow.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xcell_slow.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xcell_fast.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xcell_fast.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xcell_tail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xcell_tail1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xmirror_slow_o1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xmirror_slow_o1.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xmirror_fast_o1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xmirror_fast_o1.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let sat_margin_mv = 1000 * vecmin(headroom[40, 140])

let k = 0
while k le last
  if k % 10 eq 0
    let vin_k = v(xconv.vin)[k]
    let mix_k = mix[k]
    let ratio_k = total[k] / itail_set
    echo curve $&vin_k $&mix_k $&ratio_k
  end
  let k = k + 1
end

echo c_0v4 = $&c_0v4
echo c_0v9 = $&c_0v9
echo c_1v4 = $&c_1v4
echo c_low_min = $&c_low_min
echo c_high_max = $&c_high_max
echo floor_ua = $&floor_ua
echo monotonic = $&monotonic
echo c_step_min = $&c_step_min
echo dc_dvin_max = $&dc_dvin_max
echo sum_ratio_vref = $&sum_ratio_vref
echo sum_ratio_min = $&sum_ratio_min
echo sum_ratio_max = $&sum_ratio_max
echo sum_ratio_worst = $&sum_ratio_worst
echo itail_pin_v = $&itail_pin_v
echo r_switch_kohm = $&r_switch_kohm
echo sat_margin_mv = $&sat_margin_mv

* transient: power-down, wake, 50 mV steps at both ends, select events
save i(vmeas_dut) i(vmeas_tail) i(vmeas_fast) i(vmeas_slow)
tran 0.1n 1400n 0 0.2n

let tend = time[length(time) - 1]
if tend lt 1399e-9
  echo converter run stopped at $&tend s
  quit 1
end
unlet tend
linearize

let ifast = i(vmeas_fast)
let islow = i(vmeas_slow)
let total = ifast + islow
let mix = ifast / (total + 1e-15)
let supply = i(vmeas_dut) + i(vmeas_tail)

* power-down current, 200 to 400 ns after en falls
let idd_pd_na = 1e9 * mean(supply[2100, 4100])
let i_pins_pd_na = 1e9 * mean(ifast[2100, 4100] + islow[2100, 4100])

* wake: both outputs within 2% of their level at 500 to 510 ns, counted from the en edge
let fast_end = mean(ifast[5000, 5100])
let slow_end = mean(islow[5000, 5100])
if fast_end lt 1e-9 or slow_end lt 1e-9
  echo converter carries no current after the wake
  quit 1
end
let error_fast = abs(ifast / fast_end - 1)
let error_slow = abs(islow / slow_end - 1)
let error_wake = (error_fast + error_slow + abs(error_fast - error_slow)) / 2
let last = 4100
let k = 4100
while k le 5100
  if error_wake[k] gt 0.02
    let last = k
  end
  let k = k + 1
end
if last ge 5100
  echo converter did not settle within the wake window
  quit 1
end
let settle_wake_ns = (last + 1) / 10 - 410

* 50 mV steps at both ends: c within 2% of its level at the end of each 80 ns step
let settle_ns = 0
let c_low_step = 0
foreach start 600 680 840 920
  let first = $start * 10
  let final = mean(mix[first + 780, first + 798])
  let error_step = abs(mix / final - 1)
  let last = first
  let k = first
  while k le first + 798
    if error_step[k] gt 0.02
      let last = k
    end
    let k = k + 1
  end
  if last ge first + 798
    echo converter did not settle after the step at $start ns
    quit 1
  end
  let step_ns = (last + 1 - first) / 10
  if step_ns gt settle_ns
    let settle_ns = step_ns
  end
end

* select: vtlo, vthi and vctrl at vref, each against the curve
let c_tsel01 = mean(mix[11580, 11598])
let c_tsel10 = mean(mix[12380, 12398])
let c_tsel11 = mean(mix[13180, 13198])
let idd_run_ua = 1e6 * mean(supply[13300, 13990])

echo idd_pd_na = $&idd_pd_na
echo i_pins_pd_na = $&i_pins_pd_na
echo settle_wake_ns = $&settle_wake_ns
echo settle_ns = $&settle_ns
echo c_tsel01 = $&c_tsel01
echo c_tsel10 = $&c_tsel10
echo c_tsel11 = $&c_tsel11
echo idd_run_ua = $&idd_run_ua
.endc

.end
