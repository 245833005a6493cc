* Quorx timing capacitor with charge and discharge steering
.subckt quorx_tcap VDD VSS ICH ISR PHI PHIB RUNB VCAP

* TIMING CAPACITOR
xc1 VCAP VSS cap_cmim w=11.7u l=11.7u     ; unit of 0.21 pF, four make C near 0.83 pF
xc2 VCAP VSS cap_cmim w=11.7u l=11.7u     ; unit
xc3 VCAP VSS cap_cmim w=11.7u l=11.7u     ; unit
xc4 VCAP VSS cap_cmim w=11.7u l=11.7u     ; unit

* DUMMY RING
* Twelve units of the same size surround the four, so every timing unit sees the same neighbours.
xd1 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy, both plates on VSS
xd2 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd3 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd4 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd5 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd6 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd7 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd8 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd9 VSS VSS cap_cmim w=11.7u l=11.7u     ; dummy
xd10 VSS VSS cap_cmim w=11.7u l=11.7u    ; dummy
xd11 VSS VSS cap_cmim w=11.7u l=11.7u    ; dummy
xd12 VSS VSS cap_cmim w=11.7u l=11.7u    ; dummy

* CHARGE STEERING
xsc1 ICH PHI VCAP VDD sg13_lv_pmos w=1u l=0.13u   ; on while charging, small for low injection
xsc2 ICH PHIB VSS VDD sg13_lv_pmos w=1u l=0.13u   ; dump keeps the source flowing

* SINK
xnr ISR ISR VSS VSS sg13_lv_nmos w=2u l=4u     ; diode of the sink mirror, long L for matching
xns nsd ISR VSS VSS sg13_lv_nmos w=2u l=4u     ; single long sink, V_DSAT near 0.13 V
xss1 nsd PHI VCAP VSS sg13_lv_nmos w=1u l=0.13u   ; on while discharging, small for low injection
xss2 nsd PHIB VDD VSS sg13_lv_nmos w=1u l=0.13u   ; dump keeps the sink flowing

* RESET WHILE STOPPED
xrst VCAP RUNB VSS VSS sg13_lv_nmos w=1u l=0.13u   ; clears C, minimum size for low leakage
.ends quorx_tcap
