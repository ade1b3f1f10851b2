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

// Two nets of a small design. Net n1 branches from u1 to u2 and u3[0],
// net n2 runs from u2 to the port out, and one capacitor couples them.

*NAME_MAP
*1 n1
*2 n2
*3 u1
*4 u2
*5 u3\[0\]
*6 out

*PORTS
*6 O *C 80.0 5.0

*D_NET *1 13.5
*CONN
*I *3:X O *C 10.0 5.0 *D sky130_fd_sc_hd__buf_8
*I *4:A I *C 50.0 5.0 *L 2.4 *D sky130_fd_sc_hd__inv_1
*I *5:A I *L 1.5
*N *1:1 *C 30.0 5.0
*CAP
1 *1:1 4.0
2 *1:2 6.0
3 *4:A 1.0
4 *1:2 *2:1 0.5
5 *5:A 2.0
*RES
1 *3:X *1:1 50.0
2 *1:1 *1:2 120.0
3 *1:2 *4:A 30.0
4 *1:1 *5:A 80.0
*END

*D_NET *2 6.0
*CONN
*I *4:Y O
*P *6 O
*CAP
1 *2:1 3.0
2 *6 2.5
3 *2:1 *1:2 0.5
*RES
1 *4:Y *2:1 10.0
2 *2:1 *6 25.0
*END
