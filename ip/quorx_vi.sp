.subckt quorx_vi VDD VSS VREF RUN RUNB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VR VBP

* AMPLIFIER
xota VDD VSS VR VREF VBP RUN RUNB quorx_ota

* TRIM RESISTOR
* Every piece is the same 1.1 kOhm unit (4 LSB), so the segments track R0 and each other.
* R(code) = (118 + code) LSB with LSB = 275.6 Ohm, so R(64) = 50.2 kOhm, R(0) = 0.648 R(64) and R(127) = 1.346 R(64).
xr0_1 VR r0_1 VSS rppd w=2u l=8.26u b=0      ; R0, 4 LSB unit
xr0_2 r0_1 r0_2 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_3 r0_2 r0_3 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_4 r0_3 r0_4 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_5 r0_4 r0_5 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_6 r0_5 r0_6 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_7 r0_6 r0_7 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_8 r0_7 r0_8 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_9 r0_8 r0_9 VSS rppd w=2u l=8.26u b=0    ; R0 unit
xr0_10 r0_9 r0_10 VSS rppd w=2u l=8.26u b=0  ; R0 unit
xr0_11 r0_10 r0_11 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_12 r0_11 r0_12 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_13 r0_12 r0_13 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_14 r0_13 r0_14 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_15 r0_14 r0_15 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_16 r0_15 r0_16 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_17 r0_16 r0_17 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_18 r0_17 r0_18 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_19 r0_18 r0_19 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_20 r0_19 r0_20 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_21 r0_20 r0_21 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_22 r0_21 r0_22 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_23 r0_22 r0_23 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_24 r0_23 r0_24 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_25 r0_24 r0_25 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_26 r0_25 r0_26 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_27 r0_26 r0_27 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_28 r0_27 r0_28 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_29 r0_28 r0_29 VSS rppd w=2u l=8.26u b=0 ; R0 unit
xr0_30a r0_29 n6 VSS rppd w=2u l=8.26u b=0   ; R0, two in parallel give 2 LSB
xr0_30b r0_29 n6 VSS rppd w=2u l=8.26u b=0   ; R0, pair
xb6_1 n6 b6_1 VSS rppd w=2u l=8.26u b=0      ; bit 6, 64 LSB in 16 series units
xb6_2 b6_1 b6_2 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_3 b6_2 b6_3 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_4 b6_3 b6_4 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_5 b6_4 b6_5 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_6 b6_5 b6_6 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_7 b6_6 b6_7 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_8 b6_7 b6_8 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_9 b6_8 b6_9 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb6_10 b6_9 b6_10 VSS rppd w=2u l=8.26u b=0  ; bit 6 unit
xb6_11 b6_10 b6_11 VSS rppd w=2u l=8.26u b=0 ; bit 6 unit
xb6_12 b6_11 b6_12 VSS rppd w=2u l=8.26u b=0 ; bit 6 unit
xb6_13 b6_12 b6_13 VSS rppd w=2u l=8.26u b=0 ; bit 6 unit
xb6_14 b6_13 b6_14 VSS rppd w=2u l=8.26u b=0 ; bit 6 unit
xb6_15 b6_14 b6_15 VSS rppd w=2u l=8.26u b=0 ; bit 6 unit
xb6_16 b6_15 n5 VSS rppd w=2u l=8.26u b=0    ; bit 6 unit
xb5_1 n5 b5_1 VSS rppd w=2u l=8.26u b=0      ; bit 5, 32 LSB in 8 series units
xb5_2 b5_1 b5_2 VSS rppd w=2u l=8.26u b=0    ; bit 5 unit
xb5_3 b5_2 b5_3 VSS rppd w=2u l=8.26u b=0    ; bit 5 unit
xb5_4 b5_3 b5_4 VSS rppd w=2u l=8.26u b=0    ; bit 5 unit
xb5_5 b5_4 b5_5 VSS rppd w=2u l=8.26u b=0    ; bit 5 unit
xb5_6 b5_5 b5_6 VSS rppd w=2u l=8.26u b=0    ; bit 5 unit
xb5_7 b5_6 b5_7 VSS rppd w=2u l=8.26u b=0    ; bit 5 unit
xb5_8 b5_7 n4 VSS rppd w=2u l=8.26u b=0      ; bit 5 unit
xb4_1 n4 b4_1 VSS rppd w=2u l=8.26u b=0      ; bit 4, 16 LSB in 4 series units
xb4_2 b4_1 b4_2 VSS rppd w=2u l=8.26u b=0    ; bit 4 unit
xb4_3 b4_2 b4_3 VSS rppd w=2u l=8.26u b=0    ; bit 4 unit
xb4_4 b4_3 n3 VSS rppd w=2u l=8.26u b=0      ; bit 4 unit
xb3_1 n3 b3_1 VSS rppd w=2u l=8.26u b=0      ; bit 3, 8 LSB in 2 series units
xb3_2 b3_1 n2 VSS rppd w=2u l=8.26u b=0      ; bit 3 unit
xb2_1 n2 n1 VSS rppd w=2u l=8.26u b=0        ; bit 2, 4 LSB, one unit
xb1_1 n1 n0 VSS rppd w=2u l=8.26u b=0        ; bit 1, 2 LSB as 2 units in parallel
xb1_2 n1 n0 VSS rppd w=2u l=8.26u b=0        ; bit 1 unit
xb0_1 n0 VSS VSS rppd w=2u l=8.26u b=0       ; bit 0, 1 LSB as 4 units in parallel
xb0_2 n0 VSS VSS rppd w=2u l=8.26u b=0       ; bit 0 unit
xb0_3 n0 VSS VSS rppd w=2u l=8.26u b=0       ; bit 0 unit
xb0_4 n0 VSS VSS rppd w=2u l=8.26u b=0       ; bit 0 unit

* SEGMENT SWITCHES
* A switch shorts its segment while the bit is 0. Bit 6 sits at the top, where the gate drive is lowest
* but its 2% budget (350 Ohm) is widest. The low bits cannot reach 2% of their segment, so they stop at
* about 70 Ohm, which keeps each code step within 1.8 LSB (1.2%) and the off-state leakage small at 125 C.
xs6 n6 trimb6 n5 VSS sg13_lv_nmos w=3u l=0.13u   ; under 2% of 64 LSB at the lowest drive
xs5 n5 trimb5 n4 VSS sg13_lv_nmos w=5u l=0.13u   ; under 2% of 32 LSB
xs4 n4 trimb4 n3 VSS sg13_lv_nmos w=8u l=0.13u   ; about 2% of 16 LSB
xs3 n3 trimb3 n2 VSS sg13_lv_nmos w=10u l=0.13u  ; about 3% of 8 LSB
xs2 n2 trimb2 n1 VSS sg13_lv_nmos w=10u l=0.13u  ; same as bit 3, 70 Ohm
xs1 n1 trimb1 n0 VSS sg13_lv_nmos w=10u l=0.13u  ; same as bit 3, 70 Ohm
xs0 n0 trimb0 VSS VSS sg13_lv_nmos w=10u l=0.13u ; same as bit 3, 70 Ohm

* TRIM COMPLEMENTS
xtn6 trimb6 TRIM6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum size, static gate load
xtp6 trimb6 TRIM6 VDD VDD sg13_lv_pmos w=1u l=0.13u   ; twice the NMOS width
xtn5 trimb5 TRIM5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as bit 6
xtp5 trimb5 TRIM5 VDD VDD sg13_lv_pmos w=1u l=0.13u   ; same as bit 6
xtn4 trimb4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as bit 6
xtp4 trimb4 TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u   ; same as bit 6
xtn3 trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as bit 6
xtp3 trimb3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u   ; same as bit 6
xtn2 trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as bit 6
xtp2 trimb2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u   ; same as bit 6
xtn1 trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as bit 6
xtp1 trimb1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u   ; same as bit 6
xtn0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as bit 6
xtp0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u   ; same as bit 6

* ESTIMATED WIRE LOAD
cw1 VR VSS 10f
cw2 n6 VSS 5f
cw3 n5 VSS 3f
.ends quorx_vi
