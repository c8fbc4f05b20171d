*SPEF "IEEE 1481-1998"
*DESIGN "nonramp"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

// nonramp_net.spef in kohm and pF, without a name map
*D_NET n_out 0.004
*CONN
*I u1:Y O *D INVx2_ASAP7_75t_R
*I u2:A I *D INVx1_ASAP7_75t_R
*I u3:B I *D NAND2xp5_ASAP7_75t_R
*CAP
1 u1:Y 0.00020
2 n_out:1 0.00070
3 n_out:2 0.00080
4 n_out:3 0.00065
5 n_out:3 n_other:2 0.00015
6 u3:B 0.00055
7 n_out:4 0.00060
8 u2:A 0.00035
*RES
1 u1:Y n_out:1 0.450
2 n_out:1 n_out:2 0.500
3 n_out:2 n_out:3 0.520
4 n_out:3 u3:B 0.530
5 n_out:2 n_out:4 0.300
6 n_out:4 u2:A 0.250
*END
