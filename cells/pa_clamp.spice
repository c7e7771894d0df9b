* PA clamp and fast-charge one-shot
.subckt pa_clamp PD GCT EN FC VDD VSS

* buffer the PD pin
XMP1 PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; small, keeps the pin load near 2 fF
XMN1 PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; small, keeps the pin load near 2 fF
XMP2 PDI PDB VDD VDD sg13_lv_pmos w=1u l=0.13u    ; drives the EN, clamp, delay and FC gates, about 20 fF
XMN2 PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; half of XMP2 for a centred threshold

* drive EN
XMP3 EN PDI VDD VDD sg13_lv_pmos w=2u l=0.13u     ; 0.3 ns edge into 50 fF at typical
XMN3 EN PDI VSS VSS sg13_lv_nmos w=1u l=0.13u     ; half of XMP3

* clamp the gate centre tap
XMN4 GCT PDI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  ; pulls 6 pF from 0.9 V under 50 mV in 8 ns at ss

* time the wake-up
* rppd sets the delay because its corners are about 10% and its temperature coefficient is small.
* rhigh would spread the pulse about 2.3 to 1 over the corners.
XMP12 ER PDI VDD VDD sg13_lv_pmos w=1u l=0.13u    ; own driver, so EN does not sag while XC1 charges
XMN12 ER PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; half of XMP12
XR1 ER X VSS rppd w=0.5u l=32u                    ; about 17 kohm, RC near 10 ns with XC1
XC1 X VSS cap_cmim w=20u l=20u                    ; 600 fF, large against the Schmitt gates
XMN5 X PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; empties XC1 within 3 ns, so a short PD high still gives a full pulse

* square up the delay
XMP6 A X VDD VDD sg13_lv_pmos w=1u l=0.13u        ; Schmitt stack, twice the nMOS for mobility
XMP7 Y X A VDD sg13_lv_pmos w=1u l=0.13u          ; Schmitt stack
XMN7 Y X B VSS sg13_lv_nmos w=0.5u l=0.13u        ; Schmitt stack
XMN6 B X VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; Schmitt stack
XMN8 B Y VDD VSS sg13_lv_nmos w=0.3u l=0.13u      ; feedback, puts the rising threshold at 0.62 to 0.72 VDD
XMP8 A Y VSS VDD sg13_lv_pmos w=0.3u l=0.13u      ; feedback, about 0.2 VDD of hysteresis
XMP9 Z Y VDD VDD sg13_lv_pmos w=1u l=0.13u        ; drives only the two FC gates
XMN9 Z Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; half of XMP9

* drive FC
* The pull-down is weak on purpose so that the pa_bias bypass switch turns off slowly. XR10
* degenerates the long-L device, which keeps the fall time at 4.6 to 6.8 ns over the corners
* into pa_bias's FC load. The nMOS alone spread it over twice that range.
XMP10 S Z VDD VDD sg13_lv_pmos w=4u l=0.13u       ; series pair, FC rises in 0.35 ns into 50 fF at ss
XMP11 FC PDI S VDD sg13_lv_pmos w=4u l=0.13u      ; series pair
XMN10 FC Z FS VSS sg13_lv_nmos w=1u l=1u          ; long L, weak pull-down that ends the pulse
XR10 FS VSS VSS rppd w=0.5u l=30u                 ; about 16 kohm of source degeneration
XMN11 FC PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; holds FC low in power-down

.ends pa_clamp
