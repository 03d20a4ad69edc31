* itaro_bias: threshold and ptat references, supply sense, band dac and output splitter

.subckt itaro_bias vdd vss en band3 band2 band1 band0 iring itail ifloor

* enable and band complements
* pmos at l = 0.35, since l = 0.15 leaks tens of nA at ff 85 C with the supply across it
xenable_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband3_p band3_n band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband3_n band3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband2_p band2_n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband2_n band2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband1_p band1_n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband1_n band1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband0_p band0_n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband0_n band0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold reference
* The vsg of the sense device across the resistor sets the current, which rises in the cold and
* at the slow corner.
xheader top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_res top sense vss sky130_fd_pr__res_high_po w=0.69 l=159.4
xsense drive sense top vdd sky130_fd_pr__pfet_01v8_lvt w=5.3 l=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
* body at its source and wide, so the drive node stays 0.15 V above vss at ss 1.62 V
xfollow follow drive sense sense sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58
* opens the follower from the diode in power-down, where it would leak uA at ff
xfollow_switch ref_n en follow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode, six units of 1.3 uA at gm/id = 13, long for matching to the buffer
xdiode1 ref_n ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 ref_n ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 ref_n ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode4 ref_n ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode5 ref_n ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode6 ref_n ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks of the sense device, long so that their current barely follows the drive node
xsink1 drive ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsink2 drive ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* start-up leg
* While the core sits at zero, start rises, drops the drive node and lifts ref_n. The cut
* follows the cascode gate, which only rises once the sense device conducts.
xstart_pull start en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_drop drive start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_lift vdd start ref_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_cut start cascode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ptat reference
* Beta multiplier in moderate inversion, whose current rises with temperature, to offset the
* threshold reference's cold rise in the blend.
xptat_header ptat_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptat_diode ptat_p ptat_p ptat_top vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78
xptat_mirror ptat_n ptat_p ptat_top vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78
xptat_a ptat_n ptat_n vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
* four units of the diode
xptat_b1 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xptat_b2 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xptat_b3 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xptat_b4 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xptat_b5 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xptat_b6 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xptat_b7 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xptat_b8 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
* 7.9 uA at tt, 5.7 at ss -40 C and 11.0 at ff 85 C; eight units so that the ptat voltage
* dwarfs the pair's offset
xptat_res ptat_s vss vss sky130_fd_pr__res_high_po w=0.69 l=31.7
* While ptat_n sits at zero, the pull-up raises ptat_start and the kick draws on the pmos diode.
xptat_pull ptat_start en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_cut ptat_start ptat_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptat_kick ptat_p ptat_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply sense
* The ring runs faster at a fixed current as the supply rises, so the dac line loses the current
* of a low-threshold diode and resistor across the supply. The diode sits near its
* zero-temperature point, so the sense follows the supply and barely the temperature: 14.7 uA
* at tt, 9.4 at ss 1.62 V and 21.0 at ff 1.98 V.
xsupply_diode supply_p supply_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsupply_res supply_p supply_s vss sky130_fd_pr__res_high_po w=0.69 l=40
xsupply_switch supply_s en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer mirror, 11 units of 1.3 uA into the dac line
* The dac line carries the threshold current plus the ptat copy less the supply copy. The three
* weights were chosen against the ring's own need for 800 MHz over the corners (benches/band_law.py),
* with the supply copy held to at most four fifths of the other two at every corner and crossing:
* it follows the resistor corner less than they do, so a larger share would vanish the line at
* fast transistors against high resistors.
xbuffer1 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer2 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer3 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer4 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer5 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer6 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer7 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer8 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer9 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer10 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer11 buffer ref_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ptat copy, 3.03 times the beta multiplier's diode
xptat_copy buffer ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8.49 l=1.4 ad=2.462 as=2.462 pd=17.56 ps=17.56
* supply copy, 1.15 times the sense diode
xsupply_copy buffer supply_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.97 l=2 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
* cascode, which holds the buffer drains near 0.25 V at every supply
xcascode dac_p cascode buffer vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode gate, 2 uA from a copy of the sense device
xcopy_switch copy en_n top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy cascode sense copy vdd sky130_fd_pr__pfet_01v8_lvt w=1.04 l=0.5 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xcascode_diode cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down clamps
* minimum, each holds a gate at the rail that turns its devices off
xclamp_sense sense en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_drive drive en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_ref ref_n en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_start start en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_cascode cascode en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_dac dac_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_sum sum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_ptat_n ptat_n en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_ptat_p ptat_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_ptat_start ptat_start en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_supply supply_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dac reference
* 2.5 um fingers at gm/id = 11.5
xref1 dac_d dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref2 dac_d dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref3 dac_d dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref4 dac_d dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref5 dac_d dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref6 dac_d dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* replica of the splitter at its code 8 density, so the fingers see the drain voltage of the units
xreplica dac_p en_n dac_d vdd sky130_fd_pr__pfet_01v8 w=25.3 l=1 ad=7.337 as=7.337 pd=51.18 ps=51.18

* code 0 current, always on, 25.6 uA at tt
xbase1 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xbase2 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xbase3 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xbase4 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xbase5 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xbase6 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xbase7 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xbase8 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

* band units, unit j is on for code >= j
* Each unit is widened until its step reaches 8.8% at its worst corner, and 4.6% for units 11 to 14,
* where ss cold lands with the least span above VREF.
xunit1 sum unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.23 l=0.5 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xunit2 sum unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.48 l=0.5 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
xunit3 sum unit3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.5 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xunit4 sum unit4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.01 l=0.5 ad=0.5829 as=0.5829 pd=4.6 ps=4.6
xunit5 sum unit5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.28 l=0.5 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
xunit6 sum unit6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.57 l=0.5 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
xunit7 sum unit7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.89 l=0.5 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xunit8 sum unit8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.5 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xunit9 sum unit9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.67 l=0.5 ad=1.064 as=1.064 pd=7.92 ps=7.92
xunit10a sum unit10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.41 l=0.5 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xunit10b sum unit10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.41 l=0.5 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xunit11 sum unit11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.81 l=0.5 ad=0.5249 as=0.5249 pd=4.2 ps=4.2
xunit12 sum unit12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.5 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xunit13 sum unit13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xunit14 sum unit14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xunit15a sum unit15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xunit15b sum unit15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* splitter, three instances to IRING and two to ITAIL
* The gate sits at vss while running, which holds the unit drains 0.28 V below vdd at ss with no
* cascode bias line. The length keeps each share within 2% for an output from 0.5 to 1.0 V.
xring1 iring en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.16 l=1 ad=3.526 as=3.526 pd=24.9 ps=24.9
xring2 iring en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.16 l=1 ad=3.526 as=3.526 pd=24.9 ps=24.9
xring3 iring en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.16 l=1 ad=3.526 as=3.526 pd=24.9 ps=24.9
xtail1 itail en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.16 l=1 ad=3.526 as=3.526 pd=24.9 ps=24.9
xtail2 itail en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.16 l=1 ad=3.526 as=3.526 pd=24.9 ps=24.9
* floor of the slow mixer half, a seventh of the supply sense: about 0.3 ITAIL at ff 1.98 V, where
* the fast half outruns a weak slow half and f(C) climbs steeply above C = 0.8, and 0.05 ITAIL
* at ss 1.62 V, where the top of f(C) is already flat and the span above VREF is tightest
xfloor ifloor supply_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit gate tree
* Each unit gate j = m * 2^k (m odd) joins unit j - 2^k while band bit k is high and unit j + 2^k
* while it is low, with dac_p as unit 0 and vdd as unit 16. Exactly one switch of each gate
* conducts, with both its ends at the same level, so every gate is driven in every code and the
* switches carry no dc current and are minimum size. The nfet halves have a low threshold so
* that the tree follows the dac line at ss, and links to vdd need only the pmos half.

* bit 3
xs8d_n unit8 band3 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8d_p unit8 band3_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8u_p unit8 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xs4d_n unit4 band2 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4d_p unit4 band2_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4u_n unit4 band2_n unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4u_p unit4 band2 unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12d_n unit12 band2 unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12d_p unit12 band2_n unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12u_p unit12 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xs2d_n unit2 band1 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2d_p unit2 band1_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2u_n unit2 band1_n unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2u_p unit2 band1 unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6d_n unit6 band1 unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6d_p unit6 band1_n unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6u_n unit6 band1_n unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6u_p unit6 band1 unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10d_n unit10 band1 unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10d_p unit10 band1_n unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10u_n unit10 band1_n unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10u_p unit10 band1 unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14d_n unit14 band1 unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14d_p unit14 band1_n unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14u_p unit14 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
xs1d_n unit1 band0 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1d_p unit1 band0_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1u_n unit1 band0_n unit2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1u_p unit1 band0 unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3d_n unit3 band0 unit2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3d_p unit3 band0_n unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3u_n unit3 band0_n unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3u_p unit3 band0 unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5d_n unit5 band0 unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5d_p unit5 band0_n unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5u_n unit5 band0_n unit6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5u_p unit5 band0 unit6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7d_n unit7 band0 unit6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7d_p unit7 band0_n unit6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7u_n unit7 band0_n unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7u_p unit7 band0 unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9d_n unit9 band0 unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9d_p unit9 band0_n unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9u_n unit9 band0_n unit10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9u_p unit9 band0 unit10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11d_n unit11 band0 unit10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11d_p unit11 band0_n unit10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11u_n unit11 band0_n unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11u_p unit11 band0 unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13d_n unit13 band0 unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13d_p unit13 band0_n unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13u_n unit13 band0_n unit14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13u_p unit13 band0 unit14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15d_n unit15 band0 unit14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15d_p unit15 band0_n unit14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15u_p unit15 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_en_n en_n vss 12f
cw_band3_n band3_n vss 4f
cw_band2_n band2_n vss 6f
cw_band1_n band1_n vss 8f
cw_band0_n band0_n vss 12f
cw_top top vss 5f
cw_sense sense vss 10f
cw_drive drive vss 5f
cw_follow follow vss 3f
cw_ref_n ref_n vss 20f
cw_start start vss 2f
cw_copy copy vss 2f
cw_cascode cascode vss 5f
cw_ptat_top ptat_top vss 3f
cw_ptat_p ptat_p vss 5f
cw_ptat_n ptat_n vss 5f
cw_ptat_s ptat_s vss 3f
cw_ptat_start ptat_start vss 2f
cw_supply_p supply_p vss 5f
cw_supply_s supply_s vss 2f
cw_buffer buffer vss 5f
cw_dac_p dac_p vss 30f
cw_dac_d dac_d vss 5f
cw_sum sum vss 25f
cw_unit1 unit1 vss 3f
cw_unit2 unit2 vss 3f
cw_unit3 unit3 vss 3f
cw_unit4 unit4 vss 3f
cw_unit5 unit5 vss 3f
cw_unit6 unit6 vss 3f
cw_unit7 unit7 vss 3f
cw_unit8 unit8 vss 3f
cw_unit9 unit9 vss 3f
cw_unit10 unit10 vss 3f
cw_unit11 unit11 vss 3f
cw_unit12 unit12 vss 3f
cw_unit13 unit13 vss 3f
cw_unit14 unit14 vss 3f
cw_unit15 unit15 vss 3f
.ends
