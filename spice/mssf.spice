* Master-slave sampling filter with preset and clocked window comparators
.subckt mssf vddd vss sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo

* preset inverter
Xi4n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xi4p presetb preset vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min

* S1 enable, off during preset
Xe1na en1b ph1 e1m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast rise opens the S1 pfet
Xe1nb e1m presetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
Xe1pa en1b ph1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 20 um pfet
Xe1pb en1b presetb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as e1pa
Xi2n en1 en1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives 10 um nfet
Xi2p en1 en1b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2x nfet

* S2 enable, on during ph2 or preset
Xe2na en2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xe2nb en2b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xe2pa e2m preset vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair, 4x nfet
Xe2pb en2b ph2 e2m vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair, 4x nfet
Xi3n en2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives two 4 um nfets
Xi3p en2 en2b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nfet

* tie enable, on while S2 is open or during preset
Xtna tieen en2 tnm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xtnb tnm presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xtpa tieen en2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xtpb tieen presetb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min

* S1
Xs1n v1 en1 sum vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 100 ohm near 0.45 V, adds to R_eq
Xs1p v1 en1b sum vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ helps above 0.8 V

* S2 as a T-switch, middle tied to vmid while open
Xs2an v1 en2 m2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two halves share C1 into C2 within ph2
Xs2ap v1 en2b m2 vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x nfet
Xs2bn m2 en2 vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as s2an
Xs2bp m2 en2b vctrl vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as s2ap
Xtie m2 tieen vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ also the preset path, about 5 ns on C1 + C2

* capacitors
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5  $ C1 2.4p
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3  $ C2 1.2p, a faster sharing pole damps the loop

* comparator clock
Xi1n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xi1p ph1b ph1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min

* vchi comparator, high when vctrl is above vhi
* The inputs are pfets because vctrl sits near 0.45 V, too low for an nfet pair.
Xhit hitail ph1b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail, on while ph1 is high
Xhiin1 hip vctrl hitail vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for offset and kickback
Xhiin2 hiq vhi hitail vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches hiin1
Xhixp hix hiy hip vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled pair
Xhiyp hiy hix hiq vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as hixp
Xhixn hix hiy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ regeneration
Xhiyn hiy hix vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as hixn
Xhirx hix ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset low while ph1 is low
Xhiry hiy ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as hirx

* vchi hold latch
Xhila vchi hix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min nor latch
Xhilb vchi hiqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xhilc hilm hix vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xhild vchi hiqb hilm vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xhile hiqb hiy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xhilf hiqb vchi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xhilg hiln hiy vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xhilh hiqb vchi hiln vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min

* vclo comparator, high when vctrl is below vlo, sized as the vchi one
Xlot lotail ph1b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloin1 lop vctrl lotail vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloin2 loq vlo lotail vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloxp lox loy lop vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xloyp loy lox loq vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xloxn lox loy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xloyn loy lox vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlorx lox ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlory loy ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vclo hold latch, sized as the vchi one
Xlola vclo loy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlolb vclo loqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlolc lolm loy vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlold vclo loqb lolm vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlole loqb lox vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlolf loqb vclo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlolg loln lox vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlolh loqb vclo loln vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates
Cwsum sum vss 10f
Cwph1 ph1 vss 5f
Cwph2 ph2 vss 5f
Cwpreset preset vss 3f
Cwvmid vmid vss 5f
Cwvlo vlo vss 5f
Cwvhi vhi vss 5f
Cwvctrl vctrl vss 10f
Cwvchi vchi vss 5f
Cwvclo vclo vss 5f
Cwv1 v1 vss 5f
Cwm2 m2 vss 2f
Cwph1b ph1b vss 3f
Cwen1 en1 vss 2f
Cwen1b en1b vss 2f
Cwe1m e1m vss 1f
Cwen2 en2 vss 2f
Cwen2b en2b vss 2f
Cwe2m e2m vss 1f
Cwpresetb presetb vss 2f
Cwtieen tieen vss 2f
Cwtnm tnm vss 1f
Cwhitail hitail vss 1f
Cwhip hip vss 1f
Cwhiq hiq vss 1f
Cwhix hix vss 1f
Cwhiy hiy vss 1f
Cwhiqb hiqb vss 1f
Cwhilm hilm vss 1f
Cwhiln hiln vss 1f
Cwlotail lotail vss 1f
Cwlop lop vss 1f
Cwloq loq vss 1f
Cwlox lox vss 1f
Cwloy loy vss 1f
Cwloqb loqb vss 1f
Cwlolm lolm vss 1f
Cwloln loln vss 1f
.ends mssf
