* Quorx current-controlled-hysteresis trigger
.subckt quorx_trig VDD VSS VCAP IB I2 I3 IF IKF RUN RUNB IK6 IK5 IK4 IK3 IK2 IK1 IK0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI PHIB TRIG

* CURRENT COMPARATOR
* N1 sits in its own p-well with the bulk at its source, so body effect stays out of dV.
xn1 IB VCAP S S sg13_lv_nmos w=4u l=1u           ; moderate inversion at I_B, gate small against C
xnc IB IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; clamp diode, P5 stays saturated with N1 off
xn2a I2 IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; four copies of the clamp trip at I_B/4 in it
xn2b I2 IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; copy
xn2c I2 IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; copy
xn2d I2 IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; copy
xn3 I3 I2 VSS VSS sg13_lv_nmos w=1u l=0.13u      ; third stage, trips at a current-defined level
xcs S VSS cap_cmim w=14u l=14u                   ; 0.3 pF holds N1's source through the trip

* FLOOR ON V1
* A follower stops V1 from collapsing while N1 is overdriven, which would add its recovery to the low trip.
xnf VDD IF IB VSS sg13_lv_nmos w=1u l=0.5u       ; follower, same size as its replica
xnr IF IF vfr VSS sg13_lv_nmos w=1u l=0.5u       ; replica of the follower at 1 uA
xnr1 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; eight in parallel set the floor below the trip level
xnr2 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; replica
xnr3 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; replica
xnr4 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; replica
xnr5 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; replica
xnr6 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; replica
xnr7 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; replica
xnr8 vfr vfr VSS VSS sg13_lv_nmos w=1u l=0.5u    ; replica

* STOPPED STATE
xn2off I2 RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; holds the charging phase while stopped
xn3off I3 RUNB VDD VSS sg13_lv_nmos w=0.5u l=0.13u   ; same for the third stage

* PTAT SHARE OF THE WINDOW
* A weak-inversion beta multiplier sinks n Vt ln(4) / R_P out of N1's source while charging.
* The window then shrinks in proportion to absolute temperature, which cancels the growth of
* the trigger's overshoot with temperature.
xpa pa pb VDD VDD sg13_lv_pmos w=2u l=4u         ; mirror, long L against supply
xpb pb pb VDD VDD sg13_lv_pmos w=2u l=4u         ; diode of the mirror
xna1 pa pa VSS VSS sg13_lv_nmos w=10u l=1u       ; two units, weak inversion near 1.4 uA
xna2 pa pa VSS VSS sg13_lv_nmos w=10u l=1u       ; unit
xnb1 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; eight units, ratio 4 to the diode
xnb2 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; unit
xnb3 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; unit
xnb4 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; unit
xnb5 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; unit
xnb6 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; unit
xnb7 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; unit
xnb8 pb pa pr VSS sg13_lv_nmos w=10u l=1u        ; unit
xrp pr VSS VSS rppd w=0.5u l=91u b=0           ; 47 kOhm, 1.05 uA at 27 C, set by the drift of the drawn core
xnx1 px pa VSS VSS sg13_lv_nmos w=10u l=1u       ; output, two units as the diode
xnx2 px pa VSS VSS sg13_lv_nmos w=10u l=1u       ; unit
xsx1 px PHIB S VSS sg13_lv_nmos w=1u l=0.13u     ; from N1's source while charging
xsx2 px PHI pd VSS sg13_lv_nmos w=1u l=0.13u     ; dump into the P3 dump diode, near V(S)

* PTAT START-UP AND STOP
* With the loop at zero current, Y rises and the start device pulls the mirror on. Once the
* diode runs, its two-unit copy holds Y low against the weak pull-up.
xsy1 py RUNB VDD VDD sg13_lv_pmos w=0.5u l=40u   ; weak pull-up, near 0.3 uA
xsy2 py pa VSS VSS sg13_lv_nmos w=10u l=1u       ; copy of a diode unit, holds Y low
xsy3 py pa VSS VSS sg13_lv_nmos w=10u l=1u       ; second unit
xst pb py VSS VSS sg13_lv_nmos w=0.5u l=0.5u     ; start device
xoffp pb RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; mirror off while stopped
xoffn pa RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; diode off while stopped
xoffy py RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; start off while stopped
xoffr pr RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; takes the eight units' leakage at 125 C while stopped, so R_P carries none

* PHASES
* Every trip runs through this chain, and its delay falls as the supply rises, most at ss and
* 1.08 V, so the phase drivers are sized for their wired load and the chain is drawn compact
* (doc/notes/phase-buffer-supply.md).
xi0n phi_n I3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; minimum load on I3, whose rise time to VDD/2 follows VDD
xi0p phi_n I3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; minimum load on I3
xi1n phib_n phi_n VSS VSS sg13_lv_nmos w=1u l=0.13u    ; buffer, fanout of 3 into the phase drivers (9u of gate)
xi1p phib_n phi_n VDD VDD sg13_lv_pmos w=2u l=0.13u    ; buffer
xi2n PHI phib_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 ; about 60 fF of switch gates and wire on PHI
xi2p PHI phib_n VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 ; drives the switch gates
xi3n PHIB PHI VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3   ; complement for the steering pairs, same load as PHI
xi3p PHIB PHI VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3   ; complement for the steering pairs
xi4n trig_n PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; divider clock buffer
xi4p trig_n PHI VDD VDD sg13_lv_pmos w=1u l=0.13u    ; divider clock buffer
xi5n TRIG trig_n VSS VSS sg13_lv_nmos w=1u l=0.13u   ; divider clock buffer
xi5p TRIG trig_n VDD VDD sg13_lv_pmos w=2u l=0.13u   ; divider clock buffer

* P3 STEERING
* The fixed part and every bit with its code bit set go into N1's source while charging, and
* everything else goes to the dump node PD, so all of P3 enters the string at one node at every code.
* PD sits near N1's source, so the source and switch nodes hardly move when a bit is switched.
* The switches carry only cascoded source currents, so their resistance drops out of dV.
* Their widths scale with the bits to keep the switched charge in proportion to the current.
* A bit enters N1's source through two switches in series, the phase and then its code bit.
* Their middle node k is on S while the bit is set, so it is drawn as a shared diffusion with no
* wire: wiring there would add to the capacitance on S with the code. A cleared bit goes to PD
* from its own drain in both phases.
xspf IKF PHIB S VSS sg13_lv_nmos w=1u l=0.13u       ; fixed part, on while charging
xsdf IKF PHI pd VSS sg13_lv_nmos w=1u l=0.13u      ; dump while discharging
xpd1 pd pd VSS VSS sg13_lv_nmos w=10u l=0.5u        ; dump diode, weak inversion near 0.15 V
xpd2 pd pd VSS VSS sg13_lv_nmos w=10u l=0.5u        ; second half of the dump diode
xsp6 IK6 PHIB k6 VSS sg13_lv_nmos w=1u l=0.13u      ; on while charging, in series with the code switch
xsd6 IK6 PHI pd VSS sg13_lv_nmos w=1u l=0.13u      ; dump while discharging
xsa6 IK6 trimb6 pd VSS sg13_lv_nmos w=1u l=0.13u   ; bit low, to the dump node while charging
xsb6 k6 TRIM6 S VSS sg13_lv_nmos w=1u l=0.13u     ; bit high, into N1's source, shares k with xsp
xsp5 IK5 PHIB k5 VSS sg13_lv_nmos w=0.5u l=0.13u      ; on while charging, in series with the code switch
xsd5 IK5 PHI pd VSS sg13_lv_nmos w=0.5u l=0.13u      ; dump while discharging
xsa5 IK5 trimb5 pd VSS sg13_lv_nmos w=0.5u l=0.13u   ; bit low, to the dump node while charging
xsb5 k5 TRIM5 S VSS sg13_lv_nmos w=0.5u l=0.13u     ; bit high, into N1's source, shares k with xsp
xsp4 IK4 PHIB k4 VSS sg13_lv_nmos w=0.3u l=0.13u      ; on while charging, in series with the code switch
xsd4 IK4 PHI pd VSS sg13_lv_nmos w=0.3u l=0.13u      ; dump while discharging
xsa4 IK4 trimb4 pd VSS sg13_lv_nmos w=0.3u l=0.13u   ; bit low, to the dump node while charging
xsb4 k4 TRIM4 S VSS sg13_lv_nmos w=0.3u l=0.13u     ; bit high, into N1's source, shares k with xsp
xsp3 IK3 PHIB k3 VSS sg13_lv_nmos w=0.15u l=0.13u      ; on while charging, in series with the code switch
xsd3 IK3 PHI pd VSS sg13_lv_nmos w=0.15u l=0.13u      ; dump while discharging
xsa3 IK3 trimb3 pd VSS sg13_lv_nmos w=0.15u l=0.13u   ; bit low, to the dump node while charging
xsb3 k3 TRIM3 S VSS sg13_lv_nmos w=0.15u l=0.13u     ; bit high, into N1's source, shares k with xsp
xsp2 IK2 PHIB k2 VSS sg13_lv_nmos w=0.15u l=0.13u      ; on while charging, in series with the code switch
xsd2 IK2 PHI pd VSS sg13_lv_nmos w=0.15u l=0.13u      ; dump while discharging
xsa2 IK2 trimb2 pd VSS sg13_lv_nmos w=0.15u l=0.13u   ; bit low, to the dump node while charging
xsb2 k2 TRIM2 S VSS sg13_lv_nmos w=0.15u l=0.13u     ; bit high, into N1's source, shares k with xsp
xsp1 IK1 PHIB k1 VSS sg13_lv_nmos w=0.15u l=0.13u      ; on while charging, in series with the code switch
xsd1 IK1 PHI pd VSS sg13_lv_nmos w=0.15u l=0.13u      ; dump while discharging
xsa1 IK1 trimb1 pd VSS sg13_lv_nmos w=0.15u l=0.13u   ; bit low, to the dump node while charging
xsb1 k1 TRIM1 S VSS sg13_lv_nmos w=0.15u l=0.13u     ; bit high, into N1's source, shares k with xsp
xsp0 IK0 PHIB k0 VSS sg13_lv_nmos w=0.15u l=0.13u      ; on while charging, in series with the code switch
xsd0 IK0 PHI pd VSS sg13_lv_nmos w=0.15u l=0.13u      ; dump while discharging
xsa0 IK0 trimb0 pd VSS sg13_lv_nmos w=0.15u l=0.13u   ; bit low, to the dump node while charging
xsb0 k0 TRIM0 S VSS sg13_lv_nmos w=0.15u l=0.13u     ; bit high, into N1's source, shares k with xsp

* TRIM COMPLEMENTS
xtn6 trimb6 TRIM6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; complement, light load
xtp6 trimb6 TRIM6 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; complement
xtn5 trimb5 TRIM5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; complement, light load
xtp5 trimb5 TRIM5 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; complement
xtn4 trimb4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; complement, light load
xtp4 trimb4 TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; complement
xtn3 trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; complement, light load
xtp3 trimb3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; complement
xtn2 trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; complement, light load
xtp2 trimb2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; complement
xtn1 trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; complement, light load
xtp1 trimb1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; complement
xtn0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; complement, light load
xtp0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u     ; complement

* R_S TAP STRING
* Equal units from ground up to N1's source. A shorted dummy unit at each end of the row gives
* the end units the same neighbours as the inner ones.
xrd0 VSS VSS VSS rppd w=2u l=3.9u b=0   ; dummy below unit 1, both heads on VSS
xru01 r1 VSS VSS rppd w=2u l=3.9u b=0   ; unit near 0.55 kOhm, 27 make R_S
xru02 r2 r1 VSS rppd w=2u l=3.9u b=0   ; unit
xru03 r3 r2 VSS rppd w=2u l=3.9u b=0   ; unit
xru04 r4 r3 VSS rppd w=2u l=3.9u b=0   ; unit
xru05 r5 r4 VSS rppd w=2u l=3.9u b=0   ; unit
xru06 r6 r5 VSS rppd w=2u l=3.9u b=0   ; unit
xru07 r7 r6 VSS rppd w=2u l=3.9u b=0   ; unit
xru08 r8 r7 VSS rppd w=2u l=3.9u b=0   ; unit
xru09 r9 r8 VSS rppd w=2u l=3.9u b=0   ; unit
xru10 r10 r9 VSS rppd w=2u l=3.9u b=0   ; unit
xru11 r11 r10 VSS rppd w=2u l=3.9u b=0   ; unit
xru12 r12 r11 VSS rppd w=2u l=3.9u b=0   ; unit
xru13 r13 r12 VSS rppd w=2u l=3.9u b=0   ; unit
xru14 r14 r13 VSS rppd w=2u l=3.9u b=0   ; unit
xru15 r15 r14 VSS rppd w=2u l=3.9u b=0   ; unit
xru16 r16 r15 VSS rppd w=2u l=3.9u b=0   ; unit
xru17 r17 r16 VSS rppd w=2u l=3.9u b=0   ; unit
xru18 r18 r17 VSS rppd w=2u l=3.9u b=0   ; unit
xru19 r19 r18 VSS rppd w=2u l=3.9u b=0   ; unit
xru20 r20 r19 VSS rppd w=2u l=3.9u b=0   ; unit
xru21 r21 r20 VSS rppd w=2u l=3.9u b=0   ; unit
xru22 r22 r21 VSS rppd w=2u l=3.9u b=0   ; unit
xru23 r23 r22 VSS rppd w=2u l=3.9u b=0   ; unit
xru24 r24 r23 VSS rppd w=2u l=3.9u b=0   ; unit
xru25 r25 r24 VSS rppd w=2u l=3.9u b=0   ; unit
xru26 r26 r25 VSS rppd w=2u l=3.9u b=0   ; unit
xru27 S r26 VSS rppd w=2u l=3.9u b=0   ; unit
xrd28 VSS VSS VSS rppd w=2u l=3.9u b=0  ; dummy beyond unit 27, both heads on VSS
.ends quorx_trig
