* Quorx current-controlled-hysteresis trigger
.subckt quorx_trig VDD VSS VCAP IB I2 I3 IF RUNB IK6 IK5 IK4 IK3 IK2 IK1 IK0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI PHIB TRIG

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

* PHASES
xi0n phi_n I3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; light load on I3
xi0p phi_n I3 VDD VDD sg13_lv_pmos w=1u l=0.13u      ; light load on I3
xi1n phib_n phi_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; buffer
xi1p phib_n phi_n VDD VDD sg13_lv_pmos w=1u l=0.13u    ; buffer
xi2n PHI phib_n VSS VSS sg13_lv_nmos w=1u l=0.13u    ; drives the switch gates
xi2p PHI phib_n VDD VDD sg13_lv_pmos w=2u l=0.13u    ; drives the switch gates
xi3n PHIB PHI VSS VSS sg13_lv_nmos w=1u l=0.13u      ; complement for the steering pairs
xi3p PHIB PHI VDD VDD sg13_lv_pmos w=2u l=0.13u      ; complement for the steering pairs
xi4n trig_n PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; divider clock buffer
xi4p trig_n PHI VDD VDD sg13_lv_pmos w=1u l=0.13u    ; divider clock buffer
xi5n TRIG trig_n VSS VSS sg13_lv_nmos w=1u l=0.13u   ; divider clock buffer
xi5p TRIG trig_n VDD VDD sg13_lv_pmos w=2u l=0.13u   ; divider clock buffer

* P3 STEERING
* Each bit's source goes to tap A or tap B while charging and to ground while discharging.
* The switches carry only cascoded source currents, so their resistance drops out of dV.
xsp6 IK6 PHIB k6 VSS sg13_lv_nmos w=1u l=0.13u      ; on while charging
xsd6 IK6 PHI VSS VSS sg13_lv_nmos w=1u l=0.13u      ; dump while discharging
xsa6 k6 trimb6 tapa VSS sg13_lv_nmos w=1u l=0.13u  ; bit low, into tap A
xsb6 k6 TRIM6 S VSS sg13_lv_nmos w=1u l=0.13u     ; bit high, into tap B
xsp5 IK5 PHIB k5 VSS sg13_lv_nmos w=1u l=0.13u      ; on while charging
xsd5 IK5 PHI VSS VSS sg13_lv_nmos w=1u l=0.13u      ; dump while discharging
xsa5 k5 trimb5 tapa VSS sg13_lv_nmos w=1u l=0.13u  ; bit low, into tap A
xsb5 k5 TRIM5 S VSS sg13_lv_nmos w=1u l=0.13u     ; bit high, into tap B
xsp4 IK4 PHIB k4 VSS sg13_lv_nmos w=0.5u l=0.13u      ; on while charging
xsd4 IK4 PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; dump while discharging
xsa4 k4 trimb4 tapa VSS sg13_lv_nmos w=0.5u l=0.13u  ; bit low, into tap A
xsb4 k4 TRIM4 S VSS sg13_lv_nmos w=0.5u l=0.13u     ; bit high, into tap B
xsp3 IK3 PHIB k3 VSS sg13_lv_nmos w=0.5u l=0.13u      ; on while charging
xsd3 IK3 PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; dump while discharging
xsa3 k3 trimb3 tapa VSS sg13_lv_nmos w=0.5u l=0.13u  ; bit low, into tap A
xsb3 k3 TRIM3 S VSS sg13_lv_nmos w=0.5u l=0.13u     ; bit high, into tap B
xsp2 IK2 PHIB k2 VSS sg13_lv_nmos w=0.5u l=0.13u      ; on while charging
xsd2 IK2 PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; dump while discharging
xsa2 k2 trimb2 tapa VSS sg13_lv_nmos w=0.5u l=0.13u  ; bit low, into tap A
xsb2 k2 TRIM2 S VSS sg13_lv_nmos w=0.5u l=0.13u     ; bit high, into tap B
xsp1 IK1 PHIB k1 VSS sg13_lv_nmos w=0.5u l=0.13u      ; on while charging
xsd1 IK1 PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; dump while discharging
xsa1 k1 trimb1 tapa VSS sg13_lv_nmos w=0.5u l=0.13u  ; bit low, into tap A
xsb1 k1 TRIM1 S VSS sg13_lv_nmos w=0.5u l=0.13u     ; bit high, into tap B
xsp0 IK0 PHIB k0 VSS sg13_lv_nmos w=0.5u l=0.13u      ; on while charging
xsd0 IK0 PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; dump while discharging
xsa0 k0 trimb0 tapa VSS sg13_lv_nmos w=0.5u l=0.13u  ; bit low, into tap A
xsb0 k0 TRIM0 S VSS sg13_lv_nmos w=0.5u l=0.13u     ; bit high, into tap B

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
* Tap A is 13 units up and tap B, N1's source, 27, so dV follows 13 + 14 code/127 units.
xru01 r1 VSS VSS rppd w=2u l=4.9u b=0   ; unit near 0.68 kOhm, 20 make R_S at code 64
xru02 r2 r1 VSS rppd w=2u l=4.9u b=0   ; unit
xru03 r3 r2 VSS rppd w=2u l=4.9u b=0   ; unit
xru04 r4 r3 VSS rppd w=2u l=4.9u b=0   ; unit
xru05 r5 r4 VSS rppd w=2u l=4.9u b=0   ; unit
xru06 r6 r5 VSS rppd w=2u l=4.9u b=0   ; unit
xru07 r7 r6 VSS rppd w=2u l=4.9u b=0   ; unit
xru08 r8 r7 VSS rppd w=2u l=4.9u b=0   ; unit
xru09 r9 r8 VSS rppd w=2u l=4.9u b=0   ; unit
xru10 r10 r9 VSS rppd w=2u l=4.9u b=0   ; unit
xru11 r11 r10 VSS rppd w=2u l=4.9u b=0   ; unit
xru12 r12 r11 VSS rppd w=2u l=4.9u b=0   ; unit
xru13 tapa r12 VSS rppd w=2u l=4.9u b=0   ; unit
xru14 r14 tapa VSS rppd w=2u l=4.9u b=0   ; unit
xru15 r15 r14 VSS rppd w=2u l=4.9u b=0   ; unit
xru16 r16 r15 VSS rppd w=2u l=4.9u b=0   ; unit
xru17 r17 r16 VSS rppd w=2u l=4.9u b=0   ; unit
xru18 r18 r17 VSS rppd w=2u l=4.9u b=0   ; unit
xru19 r19 r18 VSS rppd w=2u l=4.9u b=0   ; unit
xru20 r20 r19 VSS rppd w=2u l=4.9u b=0   ; unit
xru21 r21 r20 VSS rppd w=2u l=4.9u b=0   ; unit
xru22 r22 r21 VSS rppd w=2u l=4.9u b=0   ; unit
xru23 r23 r22 VSS rppd w=2u l=4.9u b=0   ; unit
xru24 r24 r23 VSS rppd w=2u l=4.9u b=0   ; unit
xru25 r25 r24 VSS rppd w=2u l=4.9u b=0   ; unit
xru26 r26 r25 VSS rppd w=2u l=4.9u b=0   ; unit
xru27 S r26 VSS rppd w=2u l=4.9u b=0   ; unit

* ESTIMATED WIRE LOAD
cw1 IB VSS 5f
cw2 I2 VSS 3f
cw3 I3 VSS 3f
cw4 S VSS 10f
cw5 tapa VSS 10f
.ends quorx_trig
