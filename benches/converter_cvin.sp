Itaro converter C(VIN) sweep with its select and power-down checks
.param itail_bench = 20u
.csparam itail_set = {itail_bench}
.option method=gear

* supplies, and an ammeter on every pin that the converter draws current through
vsupply vdd 0 {vdd}
vmeas_dut vdd vdd_dut 0
vmeas_tail vdd vdd_tail 0
vmeas_fast ifast_load ifast 0
vmeas_slow islow_load islow 0
vdrive vdd_drive 0 {vdd}

* digital inputs through kit buffers
ven_src en_src 0 pwl(0 0 20n 0 20.1n {vdd} 1980n {vdd} 1980.1n 0)
vtsel1_src tsel1_src 0 pwl(0 0 1680n 0 1680.1n {vdd} 1880n {vdd} 1880.1n 0)
vtsel0_src tsel0_src 0 pwl(0 0 1580n 0 1580.1n {vdd} 1680n {vdd} 1680.1n 0 1780n 0 1780.1n {vdd}
+ 1880n {vdd} 1880.1n 0)
xbuf_en en_src 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__buf_2
xbuf_tsel1 tsel1_src 0 0 vdd_drive vdd_drive tsel1 sky130_fd_sc_hd__buf_2
xbuf_tsel0 tsel0_src 0 0 vdd_drive vdd_drive tsel0 sky130_fd_sc_hd__buf_2

* tail current as the bias delivers it, zero while en is low
iitail vdd_tail itail pwl(0 0 20n 0 25n {itail_bench} 1980n {itail_bench} 1985n 0)

* vctrl staircase, 50 mV every 40 ns, then back to vref for the select checks
vctrl_src vctrl_pin 0 pwl(0 0 140n 0.00 141n 0.05 180n 0.05 181n 0.10 220n 0.10 221n 0.15
+ 260n 0.15 261n 0.20 300n 0.20 301n 0.25 340n 0.25 341n 0.30 380n 0.30 381n 0.35 420n 0.35
+ 421n 0.40 460n 0.40 461n 0.45 500n 0.45 501n 0.50 540n 0.50 541n 0.55 580n 0.55 581n 0.60
+ 620n 0.60 621n 0.65 660n 0.65 661n 0.70 700n 0.70 701n 0.75 740n 0.75 741n 0.80 780n 0.80
+ 781n 0.85 820n 0.85 821n 0.90 860n 0.90 861n 0.95 900n 0.95 901n 1.00 940n 1.00 941n 1.05
+ 980n 1.05 981n 1.10 1020n 1.10 1021n 1.15 1060n 1.15 1061n 1.20 1100n 1.20 1101n 1.25
+ 1140n 1.25 1141n 1.30 1180n 1.30 1181n 1.35 1220n 1.35 1221n 1.40 1260n 1.40 1261n 1.45
+ 1300n 1.45 1301n 1.50 1340n 1.50 1341n 1.55 1380n 1.55 1381n 1.60 1420n 1.60 1421n 1.65
+ 1460n 1.65 1461n 1.70 1500n 1.70 1501n 1.75 1540n 1.75 1541n 1.80 1580n 1.80 1581n 0.90)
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
* like the ring core, each diode is opened and its gate pulled to vss while en is low, so that
* the pins go to vdd at once instead of creeping up in subthreshold
xbuf_en_n en 0 0 vdd_drive vdd_drive en_n sky130_fd_sc_hd__inv_2
xload_fast ifast_load gate_fast vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclose_fast_n gate_fast en ifast_load 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_fast_p gate_fast en_n ifast_load vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen_fast gate_fast en_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_slow islow_load gate_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclose_slow_n gate_slow en islow_load 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_slow_p gate_slow en_n islow_load vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen_slow gate_slow en_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_fast ifast 0 20f
cload_slow islow 0 20f

.control
set num_threads=1
save i(vmeas_dut) i(vmeas_fast) i(vmeas_slow) i(vmeas_tail) v(xconv.vin)
save @m.xconv.xfast.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xconv.xfast.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xconv.xmux_ctrl_n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xconv.xmux_ctrl_p.msky130_fd_pr__pfet_01v8_lvt[gds]
tran 1n 2380n 0 0.5n

let tend = time[length(time) - 1]
if tend lt 2379e-9
  echo converter run stopped at $&tend s
  quit 1
end
unlet tend
linearize

let ifast = i(vmeas_fast)
let islow = i(vmeas_slow)
let itotal = i(vmeas_dut) + i(vmeas_fast) + i(vmeas_slow) + i(vmeas_tail)
let vds = @m.xconv.xfast.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xconv.xfast.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gswitch = @m.xconv.xmux_ctrl_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xconv.xmux_ctrl_p.msky130_fd_pr__pfet_01v8_lvt[gds]

* staircase samples, 2 ns before each step ends
let steps = 37
let mix = vector(steps)
let ratio = vector(steps)
let vin = vector(steps)
let rswitch = vector(steps)
let k = 0
while k lt steps
  let idx = 138 + 40 * k
  let total = ifast[idx] + islow[idx]
  if total lt 1e-9
    echo converter carries no current at step $&k
    quit 1
  end
  let mix[k] = ifast[idx] / total
  let ratio[k] = total / itail_set
  let vin[k] = v(xconv.vin)[idx]
  let rswitch[k] = 1 / gswitch[idx]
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
let rise = mix[1, 36] - mix[0, 35]
let c_step_min = vecmin(rise)
let monotonic = c_step_min gt -1e-3
let sum_ratio_min = vecmin(ratio[8, 28])
let sum_ratio_max = vecmax(ratio[8, 28])
let sum_ratio_worst = sum_ratio_min
if (sum_ratio_max - 1) gt (1 - sum_ratio_min)
  let sum_ratio_worst = sum_ratio_max
end
let sat_margin_mv = 1000 * (vds[1258] - vdsat[1258])
let r_switch_kohm = vecmax(rswitch[8, 28]) / 1000
let c_tsel01 = ifast[1678] / (ifast[1678] + islow[1678])
let c_tsel10 = ifast[1778] / (ifast[1778] + islow[1778])
let c_tsel11 = ifast[1878] / (ifast[1878] + islow[1878])
let idd_run_ua = 1e6 * mean(itotal[1900, 1978])
let idd_pd_na = 1e9 * mean(itotal[2180, 2380])

echo c_0v4 = $&c_0v4
echo c_0v9 = $&c_0v9
echo c_1v4 = $&c_1v4
echo monotonic = $&monotonic
echo c_step_min = $&c_step_min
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
.endc

.end
