Itaro converter C(VIN) sweep with its select, wake and power-down checks
.param itail_bench = 20u
.csparam itail_set = {itail_bench}
.csparam vdd_set = {vdd}
.option method=gear

* supplies, and an ammeter on every pin that the converter draws current through
vsupply vdd 0 {vdd}
vmeas_dut vdd vdd_dut 0
vmeas_tail vdd vdd_tail 0
vmeas_fast ifast ifast_load 0
vmeas_slow islow islow_load 0
vdrive vdd_drive 0 {vdd}

* digital inputs through kit buffers
ven_src en_src 0 pwl(0 0 20n 0 20.1n {vdd} 3500n {vdd} 3500.1n 0)
vtsel1_src tsel1_src 0 pwl(0 0 3200n 0 3200.1n {vdd} 3400n {vdd} 3400.1n 0)
vtsel0_src tsel0_src 0 pwl(0 0 3100n 0 3100.1n {vdd} 3200n {vdd} 3200.1n 0 3300n 0 3300.1n {vdd}
+ 3400n {vdd} 3400.1n 0)
xbuf_en en_src 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__buf_2
xbuf_tsel1 tsel1_src 0 0 vdd_drive vdd_drive tsel1 sky130_fd_sc_hd__buf_2
xbuf_tsel0 tsel0_src 0 0 vdd_drive vdd_drive tsel0 sky130_fd_sc_hd__buf_2

* tail current as the bias delivers it, zero while en is low
iitail vdd_tail itail pwl(0 0 20n 0 25n {itail_bench} 3500n {itail_bench} 3505n 0)

* vctrl at vref through the wake, then a staircase of 50 mV every 80 ns, then back to vref for
* the select checks. steps above the supply are held at the supply.
vctrl_src vctrl_pin 0 pwl(0 0.90 140n 0.90 141n 0.00 220n 0.00 221n 0.05 300n 0.05 301n 0.10
+ 380n 0.10 381n 0.15 460n 0.15 461n 0.20 540n 0.20 541n 0.25 620n 0.25 621n 0.30 700n 0.30
+ 701n 0.35 780n 0.35 781n 0.40 860n 0.40 861n 0.45 940n 0.45 941n 0.50 1020n 0.50 1021n 0.55
+ 1100n 0.55 1101n 0.60 1180n 0.60 1181n 0.65 1260n 0.65 1261n 0.70 1340n 0.70 1341n 0.75
+ 1420n 0.75 1421n 0.80 1500n 0.80 1501n 0.85 1580n 0.85 1581n 0.90 1660n 0.90 1661n 0.95
+ 1740n 0.95 1741n 1.00 1820n 1.00 1821n 1.05 1900n 1.05 1901n 1.10 1980n 1.10 1981n 1.15
+ 2060n 1.15 2061n 1.20 2140n 1.20 2141n 1.25 2220n 1.25 2221n 1.30 2300n 1.30 2301n 1.35
+ 2380n 1.35 2381n 1.40 2460n 1.40 2461n 1.45 2540n 1.45 2541n 1.50 2620n 1.50 2621n 1.55
+ 2700n 1.55 2701n {min(1.60, vdd)} 2780n {min(1.60, vdd)} 2781n {min(1.65, vdd)}
+ 2860n {min(1.65, vdd)} 2861n {min(1.70, vdd)} 2940n {min(1.70, vdd)} 2941n {min(1.75, vdd)}
+ 3020n {min(1.75, vdd)} 3021n {min(1.80, vdd)} 3100n {min(1.80, vdd)} 3101n 0.90)
rctrl vctrl_pin vctrl 10k

* references through their source impedance
vref_src vref_pin 0 0.9
rref vref_pin vref 1k
vtlo_src vtlo_pin 0 0.4
rtlo vtlo_pin vtlo 1k
vthi_src vthi_pin 0 1.4
rthi vthi_pin vthi 1k

xconv vdd_dut 0 en tsel1 tsel0 vctrl vtlo vthi vref itail ifast islow itaro_converter

* ring core's receiving diodes and their wire
* like the ring core, each diode is opened and its gate clamped to vdd while en is low, which
* pulls its pin to vss
xload_fast ifast_load gate_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_fast ifast_load en gate_fast 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_fast gate_fast en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_slow islow_load gate_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_slow islow_load en gate_slow 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_slow gate_slow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_fast ifast 0 20f
cload_slow islow 0 20f

.control
set num_threads=1
save i(vmeas_dut) i(vmeas_fast) i(vmeas_slow) i(vmeas_tail) v(xconv.vin)
save @m.xconv.xmux_ctrl_n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xconv.xmux_ctrl_p.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xconv.xtail_vin.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xtail_vin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xtail_ref.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xtail_ref.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xtail_cascode_vin.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xconv.xtail_cascode_vin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xconv.xtail_cascode_ref.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xconv.xtail_cascode_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xconv.xsource_vin_a.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xsource_vin_a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xsource_ref_a.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xsource_ref_a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xcascode_vin_a.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xcascode_vin_a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xcascode_ref_a.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xcascode_ref_a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xref_n.msky130_fd_pr__nfet_01v8[vds] @m.xconv.xref_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xconv.xref_cascode_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xconv.xref_cascode_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xconv.xref_p.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xref_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xconv.xref_cascode_p.msky130_fd_pr__pfet_01v8[vds] @m.xconv.xref_cascode_p.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 3900n 0 0.5n

let tend = time[length(time) - 1]
if tend lt 3899e-9
  echo converter run stopped at $&tend s
  quit 1
end
unlet tend
linearize

let ifast = i(vmeas_fast)
let islow = i(vmeas_slow)
let itotal = i(vmeas_dut) + i(vmeas_tail)
let gswitch = @m.xconv.xmux_ctrl_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xconv.xmux_ctrl_p.msky130_fd_pr__pfet_01v8_lvt[gds]

* saturation margin of every pair, tail, source and cascode device, worst of them at each sample
let headroom = abs(@m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xconv.xpair_vin.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin = abs(@m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xconv.xpair_ref.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xtail_vin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xtail_vin.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xtail_ref.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xtail_ref.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xtail_cascode_vin.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xconv.xtail_cascode_vin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xtail_cascode_ref.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xconv.xtail_cascode_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xsource_vin_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xsource_vin_a.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xsource_ref_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xsource_ref_a.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xcascode_vin_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xcascode_vin_a.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xcascode_ref_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xcascode_ref_a.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xref_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xconv.xref_n.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xref_cascode_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xconv.xref_cascode_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xref_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xref_p.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2
let margin = abs(@m.xconv.xref_cascode_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconv.xref_cascode_p.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = (headroom + margin - abs(headroom - margin)) / 2

* wake: both outputs within 2% of their level before the staircase, counted from the en edge
let fast_end = mean(ifast[130, 138])
let slow_end = mean(islow[130, 138])
if fast_end lt 1e-9 or slow_end lt 1e-9
  echo converter carries no current after the wake
  quit 1
end
let error_fast = abs(ifast / fast_end - 1)
let error_slow = abs(islow / slow_end - 1)
let error_wake = (error_fast + error_slow + abs(error_fast - error_slow)) / 2
let late = error_wake[21, 138]
if vecmax(late) le 0.02
  echo converter settled before it started
  quit 1
end
let last = 0
let k = 21
while k le 138
  if error_wake[k] gt 0.02
    let last = k
  end
  let k = k + 1
end
if last ge 138
  echo converter did not settle within the wake window
  quit 1
end
let settle_ns = last + 1 - 20

* staircase samples, 2 ns before each step ends, only up to the supply
let steps = 37
let used = floor(vdd_set / 0.05 + 1e-6) + 1
if used gt steps
  let used = steps
end
let mix = vector(steps)
let ratio = vector(steps)
let vin = vector(steps)
let rswitch = vector(steps)
let worst = vector(steps)
let k = 0
while k lt steps
  let idx = 218 + 80 * k
  let total = ifast[idx] + islow[idx]
  if total lt 1e-9
    echo converter carries no current at step $&k
    quit 1
  end
  let mix[k] = ifast[idx] / total
  let ratio[k] = total / itail_set
  let vin[k] = v(xconv.vin)[idx]
  let rswitch[k] = 1 / gswitch[idx]
  let worst[k] = headroom[idx]
  let vin_k = vin[k]
  let mix_k = mix[k]
  let ratio_k = ratio[k]
  echo curve $&vin_k $&mix_k $&ratio_k
  let k = k + 1
end

* figures
let c_0v4 = mix[8]
let c_0v9 = mix[18]
let c_1v4 = mix[28]
let top = used - 1
let below = used - 2
let rise = mix[1, top] - mix[0, below]
let c_step_min = vecmin(rise)
let monotonic = c_step_min gt -1e-3
let dc_dvin_max = vecmax(rise) / 0.05
let sum_ratio_vref = ratio[18]
let sum_ratio_min = vecmin(ratio[8, 28]) / sum_ratio_vref
let sum_ratio_max = vecmax(ratio[8, 28]) / sum_ratio_vref
let sum_ratio_worst = sum_ratio_min
if (sum_ratio_max - 1) gt (1 - sum_ratio_min)
  let sum_ratio_worst = sum_ratio_max
end
let sat_margin_mv = 1000 * vecmin(worst[8, 28])
let r_switch_kohm = vecmax(rswitch[8, 28]) / 1000
let c_tsel01 = ifast[3198] / (ifast[3198] + islow[3198])
let c_tsel10 = ifast[3298] / (ifast[3298] + islow[3298])
let c_tsel11 = ifast[3398] / (ifast[3398] + islow[3398])
let idd_run_ua = 1e6 * mean(itotal[3420, 3498])
let idd_pd_na = 1e9 * mean(itotal[3700, 3900])
let i_pins_pd_na = 1e9 * mean(ifast[3700, 3900] + islow[3700, 3900])

echo c_0v4 = $&c_0v4
echo c_0v9 = $&c_0v9
echo c_1v4 = $&c_1v4
echo monotonic = $&monotonic
echo c_step_min = $&c_step_min
echo dc_dvin_max = $&dc_dvin_max
echo sum_ratio_vref = $&sum_ratio_vref
echo sum_ratio_min = $&sum_ratio_min
echo sum_ratio_max = $&sum_ratio_max
echo sum_ratio_worst = $&sum_ratio_worst
echo sat_margin_mv = $&sat_margin_mv
echo r_switch_kohm = $&r_switch_kohm
echo c_tsel01 = $&c_tsel01
echo c_tsel10 = $&c_tsel10
echo c_tsel11 = $&c_tsel11
echo idd_run_ua = $&idd_run_ua
echo idd_pd_na = $&idd_pd_na
echo i_pins_pd_na = $&i_pins_pd_na
echo settle_ns = $&settle_ns
.endc

.end
