.subckt vco_start vdd vss ph0p ph0n ph2p ph2n ph3p ph3n hold

* STILL SENSE
* One NOR on each of stages 3 and 4. Every still state has every other stage low, so two neighbours see both
* patterns, and stages 1 and 2 carry no sense load. A NOR output rises only while both outputs of its stage
* sit low, which a running ring never does except for a moment at a crossing. The middle-node NMOS sets the
* trip point near one NMOS threshold (0.51 V at ss_cold, 0.57 V at tt, 0.595 V at ss_hot, 1.08 V), so a still
* level above it is not seen. Two stacks with their gates in both orders load the p and n outputs alike.

xnor2pa nor2p ph2p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1 uA at 0.48 V on both gates at ss_cold, against 0.3 uA of leak
xnor2pb low2 ph2n nor2p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2na nor2n ph2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2nb low2 ph2p nor2n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2p low2 ph2p foot2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small, for little load on the ring
xnor2n low2 ph2n foot2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot2 foot2 foot2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ raises the pull-downs' sources, so they stay off at a still low level
xmid2p nor2p ph2p vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ empties the middle node, which otherwise pumps the output to 0.5 V; long, to lose to the top device when still
xmid2n nor2n ph2n vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2 low2 vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ takes the output below the diode's drop while running

xnor3pa nor3p ph3p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor3pb low3 ph3n nor3p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor3na nor3n ph3n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor3nb low3 ph3p nor3n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor3p low3 ph3p foot3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor3n low3 ph3n foot3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot3 foot3 foot3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmid3p nor3p ph3p vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmid3n nor3n ph3n vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3 low3 vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* RESET
* The NOR outputs are emptied while the kick is on, so the kick ends on the bleed and not on the leak.
xreset2 low2 kick vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreset3 low3 kick vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ANY STAGE STILL
xany2 stillb low2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xany3 stillb low3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xanyup stillb vss vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so any one NOR pulls stillb low

* SENSE
xcharge sense stillb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ a few times the bleed, so a still ring is seen within a few ns
xbleed sense vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the force time with the sense capacitance
xsensecap vss sense vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 15 fF, with the bleed a kick of 2 to 5 ns

* TRIGGER
* Schmitt trigger, so that a kick, once started, lasts until the bleed has taken sense down to the low threshold.
* The force switches are driven through two more inverters, because a release that fades over a few ns lets the
* ring slide back into a still state before it is free.
xtp1 tp sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp2 kickb sense tp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpf tp kickb vss vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the low threshold stays above the hold inverter's trip point
xtn1 tn sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn2 kickb sense tn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtnf tn kickb vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp kick kickb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the switch gates in well under 100 ps
xkn kick kickb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfp forceb kick vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfn forceb kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FORCE
* Stage 1's outputs are pulled apart, ph0n to VDD and ph0p down through a diode to about the ring's own low
* level. Pulled to ground, ph0p came back faster than ph0n fell and the ring latched again at once.
* Each output carries an idle copy of the other's path, so both see the same load.
xforcen ph0n forceb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow for little load on the ring; 1.5 um left ph0n near the NOR trip point at 1.08 V
xclampp ph0p ph0p clampp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds ph0p near the ring's low level against stage 1's loads
xforcep clampp kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wider than the clamp, so the clamp sets the level
xidlep ph0p vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclampn ph0n ph0n clampn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xidlen clampn vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HOLD
* The first inverter trips low, so hold rises before a kick and falls a guard time after it.
xhp holdb sense vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, for a trip point well below the trigger's
xhn holdb sense vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xop hold holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon hold holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends vco_start
