* Reference duty corrector: an edge-set latch, reset by a ramp whose current is integrated from ref's average
.subckt refdcc vddd vss refin ref

* input buffer
Xi1n rinb refin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, light load on the pin
Xi1p rinb refin vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nfet
Xi2n rbuf rinb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the delay chain and the set gate
Xi2p rbuf rinb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nfet

* set pulse, rbuf and its delayed inverse
Xd1n d1 rbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, pulse near 250 ps
Xd1p d1 rbuf vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nfet
Xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as d1n
Xd2p d2 d1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as d1p
Xd3n rdly d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as d1n
Xd3p rdly d2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as d1p
Xsna setb rbuf sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, 2x min
Xsnb sa rdly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as sna
Xspa setb rbuf vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x min
Xspb setb rdly vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as spa

* latch, q set by setb, cleared by rstb
Xqna q setb qa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair
Xqnb qa qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as qna
Xqpa q setb vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ fast rise, the edge the loop locks to
Xqpb q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xbna qb rstb ba vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair
Xbnb ba q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as bna
Xbpa qb rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xbpb qb q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min

* output driver
Xan qdrv q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fanout 4 into the last stage
Xap qdrv q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x nfet
Xon ref qdrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 80 fF of fan-out and wire
Xop ref qdrv vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x nfet

* ramp, charged while q is high and emptied while it is low
* The current is steered to vss rather than stopped, so src barely moves and its kick
* through the gate capacitance of src does not reach vctl. The ramp switches take
* qdrv, after q, so the reset never races the latch.
Xsrc src vctl vddd vddd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ lvt, about 6 uA with vctl near 1.05 V, mid range of the amplifier
Xsw ramp qdrv src vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on while q is high, wide for headroom
Xdump vss q src vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes the current while q is low, as sw
Xrst ramp qdrv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the ramp within a few hundred ps
XCr ramp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 35 fF, ramp near 4.5 ns
Xcn rstb ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ threshold near 0.65 V, headroom for the ramp switch
Xcp rstb ramp vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak on purpose

* bias and half supply
Xrb vddd nb vss sky130_fd_pr__res_high_po_0p35 l=177  $ 200 k, about 5 uA
Xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for the tail mirror
Xrh1 vddd half vss sky130_fd_pr__res_high_po_0p35 l=177  $ 200 k
Xrh2 half vss vss sky130_fd_pr__res_high_po_0p35 l=177  $ matched to rh1
XCh half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF

* integrator, avg is held at half by the amplifier
Xrint ref avg vss sky130_fd_pr__res_high_po_0p35 l=354  $ 400 k
XCint avg vctl sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ 0.9 pF, 360 ns with rint
XCv vctl vddd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, holds vctl against the ramp's switching
Xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1 mirror of nb
Xinp mir half tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long pair for gain
Xinn vctl avg tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as inp
Xmd mir mir vddd vddd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ lvt at the ramp source's current density, so mir sits where vctl settles
Xmo vctl mir vddd vddd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ as md

* wire estimates
Cwrefin refin vss 3f
Cwrinb rinb vss 1f
Cwrbuf rbuf vss 2f
Cwd1 d1 vss 1f
Cwd2 d2 vss 1f
Cwrdly rdly vss 1f
Cwsa sa vss 1f
Cwsetb setb vss 1f
Cwq q vss 2f
Cwqa qa vss 1f
Cwqb qb vss 1f
Cwba ba vss 1f
Cwqdrv qdrv vss 3f
Cwref ref vss 20f
Cwsrc src vss 1f
Cwramp ramp vss 2f
Cwrstb rstb vss 1f
Cwnb nb vss 2f
Cwhalf half vss 2f
Cwavg avg vss 2f
Cwvctl vctl vss 2f
Cwtail tail vss 1f
Cwmir mir vss 1f
.ends refdcc
