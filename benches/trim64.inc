* TRIM INPUTS, CODE 64
vtrim6 trim6_drive 0 {vdd}
rtrim6 trim6_drive trim6 1k
vtrim5 trim5_drive 0 0
rtrim5 trim5_drive trim5 1k
vtrim4 trim4_drive 0 0
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k
