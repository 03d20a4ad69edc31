ring core and plain ring frequency at five mixing ratios with bench currents at code 8

.param cmix=0.5
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
xenbuf en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* the two rings side by side, each on its own bench currents and buffer tap
iring vdd iring 30u
ifast vdd ifast {20u * cmix}
islow vdd islow {20u * (1 - cmix)}
xdut vdd 0 en iring ifast islow n itaro_ring_core
cwire n 0 3f
xtapp tap n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtapn tap n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

ipring vdd piring 30u
ipfast vdd pifast {20u * cmix}
ipslow vdd pislow {20u * (1 - cmix)}
xpdut vdd 0 en piring pifast pislow np itaro_ring_plain
cpwire np 0 3f
xptapp ptap np vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptapn ptap np 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(n) v(np)

* twenty periods after the first ten, for each ratio
tran 10p 130n
meas tran mid_a when v(n)=0.8 rise=10
meas tran mid_b when v(n)=0.8 rise=30
let f_mid = 20 / (mid_b - mid_a) / 1e6
echo "f_mid_mhz = $&f_mid"
meas tran plain_mid_a when v(np)=0.8 rise=10
meas tran plain_mid_b when v(np)=0.8 rise=30
let plain_f_mid = 20 / (plain_mid_b - plain_mid_a) / 1e6
echo "plain_f_mid_mhz = $&plain_f_mid"

alterparam cmix=0.05
reset
tran 10p 130n
meas tran low_a when v(n)=0.8 rise=10
meas tran low_b when v(n)=0.8 rise=30
let f_low = 20 / (low_b - low_a) / 1e6
echo "f_low_mhz = $&f_low"
set f_low = "$&f_low"
meas tran plain_low_a when v(np)=0.8 rise=10
meas tran plain_low_b when v(np)=0.8 rise=30
let plain_f_low = 20 / (plain_low_b - plain_low_a) / 1e6
echo "plain_f_low_mhz = $&plain_f_low"
set plain_f_low = "$&plain_f_low"

alterparam cmix=0.1
reset
tran 10p 130n
meas tran c10_a when v(n)=0.8 rise=10
meas tran c10_b when v(n)=0.8 rise=30
let f_c10 = 20 / (c10_b - c10_a) / 1e6
echo "f_c10_mhz = $&f_c10"
meas tran plain_c10_a when v(np)=0.8 rise=10
meas tran plain_c10_b when v(np)=0.8 rise=30
let plain_f_c10 = 20 / (plain_c10_b - plain_c10_a) / 1e6
echo "plain_f_c10_mhz = $&plain_f_c10"

alterparam cmix=0.9
reset
tran 10p 130n
meas tran c90_a when v(n)=0.8 rise=10
meas tran c90_b when v(n)=0.8 rise=30
let f_c90 = 20 / (c90_b - c90_a) / 1e6
echo "f_c90_mhz = $&f_c90"
meas tran plain_c90_a when v(np)=0.8 rise=10
meas tran plain_c90_b when v(np)=0.8 rise=30
let plain_f_c90 = 20 / (plain_c90_b - plain_c90_a) / 1e6
echo "plain_f_c90_mhz = $&plain_f_c90"

alterparam cmix=0.95
reset
tran 10p 130n
meas tran high_a when v(n)=0.8 rise=10
meas tran high_b when v(n)=0.8 rise=30
let f_high = 20 / (high_b - high_a) / 1e6
echo "f_high_mhz = $&f_high"
set f_high = "$&f_high"
meas tran plain_high_a when v(np)=0.8 rise=10
meas tran plain_high_b when v(np)=0.8 rise=30
let plain_f_high = 20 / (plain_high_b - plain_high_a) / 1e6
echo "plain_f_high_mhz = $&plain_f_high"
set plain_f_high = "$&plain_f_high"

* plots change with each run, so the ratios are taken from control variables
let ratio = $f_high / $f_low
echo "tune_ratio = $&ratio"
let plain_ratio = $plain_f_high / $plain_f_low
echo "plain_tune_ratio = $&plain_ratio"
.endc
.end
