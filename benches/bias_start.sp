bias start-up from the EN edge and from a supply ramp, loaded by the ring core and converter inputs

.include ../ip/itaro_bias.spice

* EN edge at 100 ns, band code 8
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 100n 0 100.1n {vdd})
ren en_drive en 1k
vband3 band3_drive 0 {vdd}
rband3 band3_drive band3 1k
rband2 band2 0 1k
rband1 band1 0 1k
rband0 band0 0 1k
xbias vdd 0 en band3 band2 band1 band0 iring itail ifloor itaro_bias

* loads of the EN-edge copy: the ring core's switched diodes and the converter's cascoded diodes
vref_drive vref_source 0 0.9
rref vref_source vref_load 1k
cring iring 0 30f
vring iring ring_load 0
xring_switch ring_load vdd ring_gate 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xring_load ring_load ring_gate 0 0 sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
ctail itail 0 30f
vtail itail tail_load 0
xtail_cascode_a tail_load vref_load tail_diode 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_cascode_b tail_load vref_load tail_diode 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_load_a tail_diode tail_load 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_load_b tail_diode tail_load 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cfloor ifloor 0 20f
xfloor_switch ifloor vdd floor_gate 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xfloor_load ifloor floor_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply ramp over 1 us with EN and band3 following the supply
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
ren_ramp vdd_ramp en_ramp 1k
rband3_ramp vdd_ramp band3_ramp 1k
rband2_ramp band2_ramp 0 1k
rband1_ramp band1_ramp 0 1k
rband0_ramp band0_ramp 0 1k
xramp vdd_ramp 0 en_ramp band3_ramp band2_ramp band1_ramp band0_ramp iring_ramp itail_ramp ifloor_ramp itaro_bias

* loads of the ramp copy
cring_ramp iring_ramp 0 30f
vring_ramp iring_ramp ring_load_ramp 0
xring_switch_ramp ring_load_ramp vdd_ramp ring_gate_ramp 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xring_load_ramp ring_load_ramp ring_gate_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
ctail_ramp itail_ramp 0 30f
vtail_ramp itail_ramp tail_load_ramp 0
xtail_cascode_a_ramp tail_load_ramp vref_load tail_diode_ramp 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_cascode_b_ramp tail_load_ramp vref_load tail_diode_ramp 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_load_a_ramp tail_diode_ramp tail_load_ramp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_load_b_ramp tail_diode_ramp tail_load_ramp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cfloor_ramp ifloor_ramp 0 20f
xfloor_switch_ramp ifloor_ramp vdd_ramp floor_gate_ramp 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xfloor_load_ramp ifloor_ramp floor_gate_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vsupply) i(vring) i(vtail) i(vring_ramp)
tran 0.1n 1.5u 0 0.2n

* window averages as masked integrals, so that nothing but the figures is printed
* Settled values come from the last 100 ns, 1.4 us after the EN edge.
let late = (time ge 1.4u) * (time le 1.5u)
let early = (time ge 20n) * (time le 100n)
let last = length(time) - 1
let late_span = integ(late)
let early_span = integ(early)
let ring_late = integ(i(vring) * late)
let tail_late = integ(i(vtail) * late)
let ramp_late = integ(i(vring_ramp) * late)
let supply_late = integ(i(vsupply) * late)
let supply_early = integ(i(vsupply) * early)
let iring_set = ring_late[last] / late_span[last]
let itail_set = tail_late[last] / late_span[last]
let iring_after_ramp = ramp_late[last] / late_span[last]
let idd_set = -supply_late[last] / late_span[last]
let idd_off = -supply_early[last] / early_span[last]

* last sample outside 2% of the settled value, from the EN edge at 100.05 ns
* A copy that never starts reports the whole window, so that it cannot pass on a zero settled value.
let outside = abs(i(vring) - iring_set) gt 0.02 * iring_set
let t_last = vecmax(time * outside)
let settle_ns = (t_last - 100.05n) / 1n
let ramp_iref_pct = 100 * iring_after_ramp / iring_set
if iring_set < 3u
  let settle_ns = (1.5u - 100.05n) / 1n
  let ramp_iref_pct = 0
end

let iring_ua = iring_set / 1u
let itail_ua = itail_set / 1u
let idd_own_ua = (idd_set - iring_set - itail_set) / 1u
let idd_off_na = idd_off / 1n
echo "settle_ns = $&settle_ns"
echo "ramp_iref_pct = $&ramp_iref_pct"
echo "iring_ua = $&iring_ua"
echo "itail_ua = $&itail_ua"
echo "idd_own_ua = $&idd_own_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
