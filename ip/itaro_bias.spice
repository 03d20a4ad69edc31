* itaro_bias: beta-multiplier reference, band dac and output splitter

.subckt itaro_bias vdd vss en band3 band2 band1 band0 iring itail

* enable complement
* 0.35 long against leakage at ff
xenable_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xenable_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band complements
* 0.35 long against leakage at ff
xband3_p band3_n band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xband3_n band3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.35 long against leakage at ff
xband2_p band2_n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xband2_n band2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.35 long against leakage at ff
xband1_p band1_n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xband1_n band1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.35 long against leakage at ff
xband0_p band0_n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xband0_n band0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier, K = 4
* pair unit at gm/id = 20 for 10 uA, sizing/bias.py
xpair_diode loop_n loop_n vss vss sky130_fd_pr__nfet_01v8 w=20.2 l=0.5 ad=5.858 as=5.858 pd=40.98 ps=40.98
* pair unit, one of four
xpair_k1 loop_p loop_n loop_s vss sky130_fd_pr__nfet_01v8 w=20.2 l=0.5 ad=5.858 as=5.858 pd=40.98 ps=40.98
* pair unit, two of four
xpair_k2 loop_p loop_n loop_s vss sky130_fd_pr__nfet_01v8 w=20.2 l=0.5 ad=5.858 as=5.858 pd=40.98 ps=40.98
* pair unit, three of four
xpair_k3 loop_p loop_n loop_s vss sky130_fd_pr__nfet_01v8 w=20.2 l=0.5 ad=5.858 as=5.858 pd=40.98 ps=40.98
* pair unit, four of four
xpair_k4 loop_p loop_n loop_s vss sky130_fd_pr__nfet_01v8 w=20.2 l=0.5 ad=5.858 as=5.858 pd=40.98 ps=40.98
* 5.27 kOhm from the pair's 52.7 mV at 10 uA, sizing/bias.py
xloop_res loop_s vss vss sky130_fd_pr__res_high_po w=0.69 l=10.07
* gm/id = 10 at 10 uA, short to keep the loop_p line light, sizing/bias.py
xloop_diode loop_p loop_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18
* copy of the loop diode
xloop_mirror loop_n loop_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18

* start-up leg
* 5 uA at tt from its length, sizing/bias.py
xstart_pull start en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The kick runs from the dac line into the pair diode, so the dac line is already on its way
* down when the loop runs. Across loop_p and loop_n it would hold a false stable point at ss.
* 42 uA at tt while the start node is high, sizing/bias.py
xstart_inject dac_p start loop_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 16 uA out of loop_p while the start node is high, sizing/bias.py
xstart_sink loop_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the start node below 85 mV against the pull-up, low threshold for a light start node, sizing/bias.py
xstart_cut start loop_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* power-down clamps
* minimum, holds a gate at its rail
xclamp_start start en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, holds a gate at its rail
xclamp_loop_p loop_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds a gate at its rail
xclamp_loop_n loop_n en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, holds a gate at its rail
xclamp_dac dac_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, holds the unit drains at vdd
xclamp_sum sum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer mirror, 20 uA
* pair unit, one of two
xbuffer1 dac_p loop_n vss vss sky130_fd_pr__nfet_01v8 w=20.2 l=0.5 ad=5.858 as=5.858 pd=40.98 ps=40.98
* pair unit, two of two
xbuffer2 dac_p loop_n vss vss sky130_fd_pr__nfet_01v8 w=20.2 l=0.5 ad=5.858 as=5.858 pd=40.98 ps=40.98

* dac reference diode
* 2.5 um finger at gm/id = 11.5, 6 for 20 uA, sizing/bias.py
xref1 dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* reference finger 2 of 6
xref2 dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* reference finger 3 of 6
xref3 dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* reference finger 4 of 6
xref4 dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* reference finger 5 of 6
xref5 dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* reference finger 6 of 6
xref6 dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* code 0 current, always on
* 27.14 uA in 9 fingers, sizing/bias.py
xbase1 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 2 of 9
xbase2 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 3 of 9
xbase3 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 4 of 9
xbase4 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 5 of 9
xbase5 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 6 of 9
xbase6 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 7 of 9
xbase7 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 8 of 9
xbase8 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* base finger 9 of 9
xbase9 sum dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

* band units, unit j is on for code >= j
* 8.8 % step at its worst corner, 2.28 uA at tt, sizing/bias.py
xunit1 sum unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.47 l=0.5 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
* 8.8 % step at its worst corner, 2.53 uA at tt, sizing/bias.py
xunit2 sum unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.78 l=0.5 ad=0.5162 as=0.5162 pd=4.14 ps=4.14
* 8.8 % step at its worst corner, 2.79 uA at tt, sizing/bias.py
xunit3 sum unit3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.09 l=0.5 ad=0.6061 as=0.6061 pd=4.76 ps=4.76
* 8.8 % step at its worst corner, 3.04 uA at tt, sizing/bias.py
xunit4 sum unit4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.38 l=0.5 ad=0.6902 as=0.6902 pd=5.34 ps=5.34
* 8.8 % step at its worst corner, 3.29 uA at tt, sizing/bias.py
xunit5 sum unit5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.67 l=0.5 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
* 8.8 % step at its worst corner, 3.57 uA at tt, sizing/bias.py
xunit6 sum unit6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.99 l=0.5 ad=0.8671 as=0.8671 pd=6.56 ps=6.56
* 5.85 % step at its worst corner, 2.55 uA at tt, sizing/bias.py
xunit7 sum unit7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
* 5.85 % step at its worst corner, 2.73 uA at tt, sizing/bias.py
xunit8 sum unit8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.5 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
* 5.85 % step at its worst corner, 2.91 uA at tt, sizing/bias.py
xunit9 sum unit9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.5 ad=0.6467 as=0.6467 pd=5.04 ps=5.04
* 5.85 % step at its worst corner, 3.08 uA at tt, sizing/bias.py
xunit10 sum unit10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.42 l=0.5 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
* 8.8 % step at its worst corner, 4.75 uA at tt in two fingers, sizing/bias.py
xunit11a sum unit11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.59 l=0.5 ad=0.4611 as=0.4611 pd=3.76 ps=3.76
* second finger of unit 11
xunit11b sum unit11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.59 l=0.5 ad=0.4611 as=0.4611 pd=3.76 ps=3.76
* 8.8 % step at its worst corner, 5.26 uA at tt in two fingers, sizing/bias.py
xunit12a sum unit12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.5 ad=0.551 as=0.551 pd=4.38 ps=4.38
* second finger of unit 12
xunit12b sum unit12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.5 ad=0.551 as=0.551 pd=4.38 ps=4.38
* 8.8 % step at its worst corner, 5.79 uA at tt in two fingers, sizing/bias.py
xunit13a sum unit13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.5 ad=0.6409 as=0.6409 pd=5 ps=5
* second finger of unit 13
xunit13b sum unit13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=0.5 ad=0.6409 as=0.6409 pd=5 ps=5
* 8.8 % step at its worst corner, 6.26 uA at tt in two fingers, sizing/bias.py
xunit14a sum unit14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.5 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
* second finger of unit 14
xunit14b sum unit14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.5 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
* 8.8 % step at its worst corner, 6.78 uA at tt in two fingers, sizing/bias.py
xunit15a sum unit15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.78 l=0.5 ad=0.8062 as=0.8062 pd=6.14 ps=6.14
* second finger of unit 15
xunit15b sum unit15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.78 l=0.5 ad=0.8062 as=0.8062 pd=6.14 ps=6.14

* splitter, three instances to IRING and two to ITAIL
* The gate sits at vss while running, which holds the unit drains 0.3 V below vdd at ss with no
* cascode bias line. The length keeps each share within 2% for an output from 0.5 to 1.0 V.
* 10 uA at code 8 and gm/id = 11, sizing/bias.py
xring1 iring en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.43 l=1 ad=3.605 as=3.605 pd=25.44 ps=25.44
* splitter instance, ring 2 of 3
xring2 iring en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.43 l=1 ad=3.605 as=3.605 pd=25.44 ps=25.44
* splitter instance, ring 3 of 3
xring3 iring en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.43 l=1 ad=3.605 as=3.605 pd=25.44 ps=25.44
* splitter instance, tail 1 of 2
xtail1 itail en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.43 l=1 ad=3.605 as=3.605 pd=25.44 ps=25.44
* splitter instance, tail 2 of 2
xtail2 itail en_n sum vdd sky130_fd_pr__pfet_01v8 w=12.43 l=1 ad=3.605 as=3.605 pd=25.44 ps=25.44

* unit gate tree
* Each unit gate j = m * 2^k (m odd) joins unit j - 2^k while band bit k is high and unit j + 2^k
* while it is low, with dac_p as unit 0 and vdd as unit 16. Exactly one switch of each gate
* conducts and both its ends sit at the same level, so every gate is driven in every code and
* no switch carries dc current, so the switches are small. The nfet halves have a low threshold
* so that the tree follows the dac line at ss, and links to vdd need only the pmos half.

* bit 3
* minimum, no dc current
xs8d_n unit8 band3 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs8d_p unit8 band3_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs8u_p unit8 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
* minimum, no dc current
xs4d_n unit4 band2 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs4d_p unit4 band2_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs4u_n unit4 band2_n unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs4u_p unit4 band2 unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs12d_n unit12 band2 unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs12d_p unit12 band2_n unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs12u_p unit12 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
* minimum, no dc current
xs2d_n unit2 band1 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs2d_p unit2 band1_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs2u_n unit2 band1_n unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs2u_p unit2 band1 unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs6d_n unit6 band1 unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs6d_p unit6 band1_n unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs6u_n unit6 band1_n unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs6u_p unit6 band1 unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs10d_n unit10 band1 unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs10d_p unit10 band1_n unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs10u_n unit10 band1_n unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs10u_p unit10 band1 unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs14d_n unit14 band1 unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs14d_p unit14 band1_n unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs14u_p unit14 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
* minimum, no dc current
xs1d_n unit1 band0 dac_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs1d_p unit1 band0_n dac_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs1u_n unit1 band0_n unit2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs1u_p unit1 band0 unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs3d_n unit3 band0 unit2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs3d_p unit3 band0_n unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs3u_n unit3 band0_n unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs3u_p unit3 band0 unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs5d_n unit5 band0 unit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs5d_p unit5 band0_n unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs5u_n unit5 band0_n unit6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs5u_p unit5 band0 unit6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs7d_n unit7 band0 unit6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs7d_p unit7 band0_n unit6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs7u_n unit7 band0_n unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs7u_p unit7 band0 unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs9d_n unit9 band0 unit8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs9d_p unit9 band0_n unit8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs9u_n unit9 band0_n unit10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs9u_p unit9 band0 unit10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs11d_n unit11 band0 unit10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs11d_p unit11 band0_n unit10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs11u_n unit11 band0_n unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs11u_p unit11 band0 unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs13d_n unit13 band0 unit12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs13d_p unit13 band0_n unit12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs13u_n unit13 band0_n unit14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs13u_p unit13 band0 unit14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, no dc current
xs15d_n unit15 band0 unit14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs15d_p unit15 band0_n unit14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, no dc current
xs15u_p unit15 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_en_n en_n vss 12f
cw_band3_n band3_n vss 4f
cw_band2_n band2_n vss 6f
cw_band1_n band1_n vss 8f
cw_band0_n band0_n vss 12f
cw_loop_p loop_p vss 10f
cw_loop_n loop_n vss 20f
cw_loop_s loop_s vss 4f
cw_start start vss 2f
cw_dac_p dac_p vss 30f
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
