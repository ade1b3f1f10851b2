*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE "none"
*VENDOR "navolt"
*PROGRAM "navolt tests"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// n1 is a long resistive line, so that lumping it moves the far-end time by far
// more than the receiver or the input shape does.

*NAME_MAP
*1 in
*2 n1
*3 out
*4 u1
*5 u2
*6 side_b

*PORTS
*1 I
*3 O
*6 I

*D_NET *1 0.5
*CONN
*P *1 I
*I *4:A I
*CAP
1 *4:A 0.5
*RES
1 *1 *4:A 5.0
*END

*D_NET *2 40.0
*CONN
*I *4:Y O
*I *5:A I
*CAP
1 *2:1 10.0
2 *2:2 20.0
3 *5:A 10.0
*RES
1 *4:Y *2:1 500.0
2 *2:1 *2:2 1500.0
3 *2:2 *5:A 1000.0
*END

*D_NET *3 1.0
*CONN
*I *5:Y O
*P *3 O
*CAP
1 *3 1.0
*RES
1 *5:Y *3 5.0
*END
