* itaro top level: bias, converter, ring core, output buffer and test logic

.subckt itaro_vco vdd vss en band3 band2 band1 band0 vctrl vref vtlo vthi test_en win_long ref_clk
+ ckout ckdiv2 ckdiv4 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1
+ count0 valid phase
xbias vdd vss en band3 band2 band1 band0 iring itail islow itaro_bias
xconverter vdd vss en tsel1 tsel0 vctrl vtlo vthi vref itail ifast islow itaro_converter
xcore vdd vss en iring ifast islow n itaro_ring_core
xoutbuf vdd vss en test_en n ckout ckdiv2 ckdiv4 ckcnt itaro_outbuf
xtest vdd vss ref_clk en test_en win_long ckcnt tsel1 tsel0 count11 count10 count9 count8 count7
+ count6 count5 count4 count3 count2 count1 count0 valid phase itaro_test

* wire loads
cwiring iring vss 30f
cwitail itail vss 30f
cwifast ifast vss 20f
cwislow islow vss 20f
cwn n vss 3f
cwtsel1 tsel1 vss 5f
cwtsel0 tsel0 vss 5f
cwckcnt ckcnt vss 10f
.ends
