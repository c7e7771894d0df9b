* pa_bias
.subckt pa_bias IBIAS GCT EN FC VDD VSS

* enable and fast-charge complements
XIE1 ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ; small, drives two switch gates
XIE2 ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ; twice the nMOS for a symmetric edge
XIF1 FCB FC VSS VSS sg13_lv_nmos w=2u l=0.13u ; strong, turns the bypass switch on at once
XIF2 FCB FC VDD VDD sg13_lv_pmos w=0.3u l=1u ; weak, so the bypass switch turns off over a few ns
XID1 FCD FCB VSS VSS sg13_lv_nmos w=2u l=0.13u ; restores FC after the bypass gate and drives XRS, see below
XID2 FCD FCB VDD VDD sg13_lv_pmos w=4u l=0.13u ; twice the nMOS, about 40 fF of XRS gate

* replica of the pair's unit finger
* IBIAS flows straight into the replica drain, and a loop holds that drain below VB
* at 1.08 V, so the SoC's source keeps its headroom. Every 0.1 V that the drain
* sits below VB raises the pair current by about 3%, because the replica's drain
* conductance is high, so XPH lifts the drain back to about VB wherever the supply
* leaves headroom to spare. In power-down VB is held at VSS, so IBIAS draws only
* leakage.
XMR IBIAS VB VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 ; two unit fingers against the 225 of a side
XCV VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ; holds VB at VSS in power-down
XCD IBIAS VSS cap_cmim w=37u l=37u ; 2 pF, the loop's dominant pole

* sense the replica drain
XMS SD IBIAS SS VSS sg13_hv_nmos w=24u l=0.45u ng=4 ; four unit fingers at about an eighth of XRL's density hold the drain below VB at 1.08 V
XRM SS SE VSS rppd w=1u l=13u ; about 3.5 kohm, turns XPH's current into drain voltage
XSE SE EN VSS VSS sg13_lv_nmos w=4u l=0.13u ; cuts the sense current in power-down
XPA SD SD VDD VDD sg13_lv_pmos w=5u l=0.5u ; mirror input, about 13 uA; 4 to 1 into XPB keeps the loop gain of the two-finger XRL near the old one
XPB VB SD VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ; about 50 uA into XRL, near triode at ss_cold, which the loop absorbs
XPE SD EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds the mirror off in power-down

* sense the spare headroom
XRP VDD PH VSS rppd w=1u l=7.4u ; about 2 kohm, keeps XPH's current nearly linear in the headroom
XPH SS IBIAS PH VDD sg13_lv_pmos w=10u l=0.5u ; off at 1.08 V, 10 to 45 uA at 1.2 and 1.32 V

* drive VB
XRL VB VB VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 ; two unit fingers, stiffen VB against the centre tap's 8 to 10 pF behind the path below, which would otherwise hold VB past 10% overshoot at ff_hot

* bias resistor to the gate centre tap
XRS RHA FCD VB VDD sg13_lv_pmos w=20u l=0.13u ng=4 ; 240 to 310 ohm on over the corners; opens the replica from GCT while FCD is high, so VB settles at once
XRH RHA GB VSS rhigh w=2u l=1.4u ; 0.69 to 1.54 kohm over the corners; with XRS, XRI and VB the gate bias recovers in 15 to 26 ns

* gate centre-tap damper
XCG GCT DMP cap_cmim w=45u l=45u ; 3 pF, shorts the centre tap at the common-mode loop frequencies
XRG DMP VSS VSS rppd w=3.5u l=2.0u ; about 170 ohm, sized with the common-mode root solver on the extracted core between the gate loop near 11 GHz and a gate mode near 44 GHz; rppd holds it within 9% over corners and temperature, where rsil spread from 72 to 146 ohm

* bias-side isolation
* The bypass switch, its dummy and their wiring hold about 130 fF, which on the
* centre tap itself would shunt the damper at the gate loop's frequency. Behind
* this resistor they damp that loop instead, and the fast charge only gains a
* few ns of RC.
XRI GCT GB VSS rppd w=2u l=7.2u ; 0.87 to 1.07 kohm over the corners

* fast-charge reference
* The reference runs from FCD, which falls only after the slow bypass gate has
* passed the switch threshold. Stopping the current first would let the fast
* replica discharge GCT through the closing bypass.
XMM NP VB NS VSS sg13_hv_nmos w=48u l=0.45u ng=8 ; eight unit fingers, 4 x IBIAS
XMC NS FCD VSS VSS sg13_lv_nmos w=8u l=0.13u ; conducts only during FC
XP1 NP NP VDD VDD sg13_lv_pmos w=20u l=0.2u ng=2 ; mirror input, low VSG keeps XMM saturated; 0.2 um like XP2
XPU NP FCD VDD VDD sg13_lv_pmos w=2u l=0.13u ; holds the mirror off outside FC
XP2 VF NP VDD VDD sg13_lv_pmos w=200u l=0.2u ng=20 ; 10 x XP1, 40 x IBIAS into the fast replica; 0.2 um cuts its off-state leakage at ff_hot from about 1 uA to 0.25 uA

* fast replica and bypass
XMF VF VF VSS VSS sg13_hv_nmos w=480u l=0.45u ng=80 ; 80 unit fingers at the replica's current density
XBP GB FCB VF VDD sg13_lv_pmos w=100u l=0.13u ng=20 ; passes 2 mA at 0.27 V overdrive with its body at VDD
XBD GB FC GB VDD sg13_lv_pmos w=50u l=0.13u ng=10 ; half-size dummy, takes up the bypass switch's channel charge
.ends pa_bias
