.subckt quorx_ota VDD VSS INP INN OUT RUN RUNB

* BIAS
* The diode runs at the master unit's current density, so it also serves as the VBP replica while RUN is low.
xpb vb vb VDD VDD sg13_lv_pmos w=1u l=2u               ; 0.6 uA at about the master's current density
xrb1 vb rb1 VSS rppd w=0.5u l=576u b=0                 ; four of 0.29 MOhm set 0.6 uA from VDD
xrb2 rb1 rb2 VSS rppd w=0.5u l=576u b=0                ; bias resistor
xrb3 rb2 rb3 VSS rppd w=0.5u l=576u b=0                ; bias resistor
xrb4 rb3 VSS VSS rppd w=0.5u l=576u b=0                ; bias resistor

* INPUT STAGE
xps1 ts RUNB VDD VDD sg13_lv_pmos w=1u l=0.13u         ; tail switch, millivolt drop at 0.8 uA
xpt tail vb ts VDD sg13_lv_pmos w=1u l=2u              ; 0.6 uA tail, sets gm1 against Cc
xp1 x INP tail tail sg13_lv_pmos w=10u l=2u            ; weak inversion, small gate load on VR
xp2 m INN tail tail sg13_lv_pmos w=10u l=2u            ; matches xp1
xn1 m m VSS VSS sg13_lv_nmos w=0.5u l=4u               ; mirror pole near 13 MHz at tt, 2 mV offset sigma
xn2 x m VSS VSS sg13_lv_nmos w=0.5u l=4u               ; matches xn1

* OUTPUT STAGE
xps2 ls RUNB VDD VDD sg13_lv_pmos w=2u l=0.13u         ; load switch, a few mV at 4.2 uA
xpl OUT vb ls VDD sg13_lv_pmos w=7u l=2u ng=7          ; 4.2 uA in seven 1 um fingers
xnd OUT x ds VSS sg13_lv_nmos w=4.2u l=4u ng=7         ; long L keeps X near m, low systematic offset
xns2 ds RUN VSS VSS sg13_lv_nmos w=4u l=0.13u          ; driver switch, small against 1/gm2

* COMPENSATION
xrz x z VSS rppd w=0.5u l=70u b=0                      ; 36 kOhm, puts the zero on the bank's load pole at tt
xcc z OUT cap_cmim w=44.7u l=44.7u                     ; 3 pF, crossover near 2 MHz

* HOLD WHILE RUN IS LOW
* X and OUT are parked on replicas, so Cc keeps its working charge and the restart begins near balance.
xpsr rs RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; replica switch, off while running to save its 0.3 uA
xpr xr vb rs VDD sg13_lv_pmos w=0.5u l=2u              ; half finger of xpl, 0.3 uA
xnr xr xr VSS VSS sg13_lv_nmos w=0.6u l=6u             ; one finger of xnd, longer L parks X a little low
xnhx x RUNB xr VSS sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, small charge kick into X
xnho OUT RUNB vb VSS sg13_lv_nmos w=0.5u l=0.13u       ; minimum size, ties OUT to the bias diode
xpho OUT RUN vb VDD sg13_lv_pmos w=1u l=0.13u          ; minimum size, passes the upper VBP range

* ESTIMATED WIRE LOAD
cw1 x VSS 5f
cw2 m VSS 3f
cw3 tail VSS 5f
cw4 vb VSS 5f
.ends quorx_ota
