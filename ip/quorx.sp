* Quorx 16 MHz relaxation oscillator
.subckt quorx VDD VSS VREF EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY
xvi VDD VSS VREF RUN RUNB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VR VBP quorx_vi
xmirror VDD VSS VBP RUN VR ICH ISR IB I2 I3 IF IKF IK6 IK5 IK4 IK3 IK2 IK1 IK0 quorx_mirror
xtcap VDD VSS ICH ISR PHI PHIB RUNB VCAP quorx_tcap
xtrig VDD VSS VCAP IB I2 I3 IF IKF RUN RUNB IK6 IK5 IK4 IK3 IK2 IK1 IK0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI PHIB TRIG quorx_trig
xdiv VDD VSS TRIG EN CLK RUN RUNB quorx_div
xready VDD VSS EN CLK READY quorx_ready
.ends quorx
