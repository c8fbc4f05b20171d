*SPEF "IEEE 1481-1998"
*DESIGN "nonramp"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "EXTERNAL_LOADS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// a trunk of four segments from u1:Y to u3:B, and two from n_out:2 to u2:A
*NAME_MAP
*1 n_out
*2 u1
*3 u2
*4 u3
*5 n_other

*D_NET *1 4.0
*CONN
*I *2:Y O *C 0.54 1.08 *D INVx2_ASAP7_75t_R
*I *3:A I *C 3.24 1.08 *L 0.62 *D INVx1_ASAP7_75t_R
*I *4:B I *C 6.48 2.16 *L 0.52 *D NAND2xp5_ASAP7_75t_R
*CAP
1 *2:Y 0.20
2 *1:1 0.70
3 *1:2 0.80
4 *1:3 0.65
5 *1:3 *5:2 0.15
6 *4:B 0.55
7 *1:4 0.60
8 *3:A 0.35
*RES
1 *2:Y *1:1 450
2 *1:1 *1:2 500
3 *1:2 *1:3 520
4 *1:3 *4:B 530
5 *1:2 *1:4 300
6 *1:4 *3:A 250
*END
