*SPEF "IEEE 1481-1998"
*DESIGN "nonramp"
*DELIMITER :
*T_UNIT 10 PS
*C_UNIT 10 FF
*R_UNIT 10 OHM
*L_UNIT 1 NH

// nonramp_net.spef in units of 10 fF and 10 ohm, attributes on lines of their own
// and the coordinates of an internal node
*D_NET n_out 0.4
*CONN
*I u1:Y O
    *D INVx2_ASAP7_75t_R
*I u2:A I
    *C 3.24 1.08 *D INVx1_ASAP7_75t_R
*I u3:B I *C 6.48 2.16
    *D NAND2xp5_ASAP7_75t_R
*N n_out:1 *C 1.62 1.08
*CAP
1 u1:Y 0.020
2 n_out:1 0.070
3 n_out:2 0.080
4 n_out:3 0.065
5 n_out:3 n_other:2 0.015
6 u3:B 0.055
7 n_out:4 0.060
8 u2:A 0.035
*RES
1 u1:Y n_out:1 45.0
2 n_out:1 n_out:2 50.0
3 n_out:2 n_out:3 52.0
4 n_out:3 u3:B 53.0
5 n_out:2 n_out:4 30.0
6 n_out:4 u2:A 25.0
*END
