*SPEF "IEEE 1481-1998"
*DESIGN "garbled"
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n_a 1.5
*CONN
*I u1:Y O *D INVx1_ASAP7_75t_R
*I u2:A I *D INVx1_ASAP7_75t_R
*CAP
1 u1:Y 0.5
2 n_a:1 0.5
3 u2:A 0.5
*RES
1 u1:Y n_a:1 100
2 n_a:1 u2:A 100
