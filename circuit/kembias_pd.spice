.subckt kembias_pd vdd vss pd vp vpf vn vsu ird vgf ifb vbias vcas nvd nvdf

* pd input buffer
* 1 um releases the vp clamp in a few ns
xinputp pdbar pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the long nfet slows pdbar's fall, so that a pd pulse reaches the clamps only after xreset
* has emptied the delay node. the trip rises to about 0.6 of vdd
xinputn pdbar pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4 um charges the 0.5 pf of clamp gates in a few ns
xdrivep pddrive pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriven pddrive pdbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply detector
* wide diode runs near threshold, so the trip tracks vtp plus vtn
xdrop sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3 mohm keeps the detector near 0.3 ua
xsenseres sense vss vss sky130_fd_pr__res_high_po w=0.35 l=3000
* 0.2 pf stops sense from following a fast supply edge through the gate capacitance
xsensecap sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* long l makes the hold pull-up a small fraction of the sense current
xmirror hold sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong against the mirror, so hold falls sharply at the trip
xsense hold sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delay
* minimum switch, it opens the resistor in pd to save 0.35 ua
xcharge charge pddrive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 mohm on 22 pf gives about 110 us to the schmitt trip. the mirror's gates take
* about 60 us to charge with ss models whatever the passives, and they must settle
* before rf is let in, also at low passives, where the window is a third shorter than at slow
xdelayres charge delay vss sky130_fd_pr__res_high_po w=0.35 l=5000
xdelaycap delay vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=9
* gate on pd, ahead of the buffer. 10 um takes 22 pf under the schmitt's falling trip in about
* 10 ns at ss, sooner than the slowed buffer lets the clamps act, so any pd pulse that moves the
* filters restarts the window
xreset delay pd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 um empties the node during the short hold pulse of a fast supply return
xhold delay hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, it only lets the node follow a falling supply
xdump delay vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size. when vdd collapses, the charge left on delay lifts hold through
* this device, so xhold clears the node with no supply to run the detector.
xcollapse hold vdd delay vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* schmitt trigger
* l = 1 um limits the crossover current while delay ramps slowly
xschmittp1 upper delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmittp2 schmitt delay upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmittn2 schmitt delay lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmittn1 lower delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sets the rising trip near 0.64 vdd against xschmittn1
xfeedn vdd schmitt lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kept weak so the falling trip stays above 0.5 v. a delay node that a supply
* dip left partly charged then still restarts the window.
xfeedp vss schmitt upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window buffers, each driving the bypass gates in about 1 ns
xbarp windowbar schmitt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbarn windowbar schmitt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwindowp window windowbar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindown window windowbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamps
* 120 um holds 100 ua within about 5 mv, l=0.3 keeps the off leakage near 50 pa
xclampvp vp pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nfet clamps, 32 um each, hold 100 ua within about 5 mv, and l=0.3 keeps the off
* leakage under 0.2 na
xclampvn vn pddrive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampvsu vsu pddrive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampird ird pddrive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampifb ifb pddrive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampvbias vbias pddrive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampvcas vcas pddrive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter bypass
* the pfet wells sit on vp and ird rather than vdd. without body effect the gates
* stay under 5 kohm at ss 1.62 v, where a well on vdd leaves 15 kohm near 0.9 v.
* 10 um nfet carries the low end of the vp range
xbypassvpn vp window vpf vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20 um pfet carries the high end, injection stays near 0.1 mv on 40 pf
xbypassvpp vp windowbar vpf vp sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 um nfet helps at high vdd
xbypassirdn ird window vgf vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20 um pfet carries most of the ird range
xbypassirdp ird windowbar vgf ird sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 2 um nfet across the sinks' gate filter. the diode node stays under 0.8 v, so an
* nfet alone is on at 1.62 v, and both ends sit at one voltage when it opens
xbypassnvd nvd window nvdf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kembias_pd
