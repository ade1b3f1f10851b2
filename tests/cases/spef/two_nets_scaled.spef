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
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// The nets of two_nets.spef in nanoseconds, picofarads and kilohms.

*NAME_MAP
*1 n1
*2 n2
*3 u1
*4 u2
*5 u3\[0\]
*6 out

*PORTS
*6 O *C 80.0 5.0

*D_NET *1 0.0135
*CONN
*I *3:X O *C 10.0 5.0 *D sky130_fd_sc_hd__buf_8
*I *4:A I *C 50.0 5.0 *L 0.0024 *D sky130_fd_sc_hd__inv_1
*I *5:A I *L 0.0015
*N *1:1 *C 30.0 5.0
*CAP
1 *1:1 0.004
2 *1:2 0.006
3 *4:A 0.001
4 *1:2 *2:1 0.0005
5 *5:A 0.002
*RES
1 *3:X *1:1 0.05
2 *1:1 *1:2 0.12
3 *1:2 *4:A 0.03
4 *1:1 *5:A 0.08
*END

*D_NET *2 0.006
*CONN
*I *4:Y O
*P *6 O
*CAP
1 *2:1 0.003
2 *6 0.0025
3 *2:1 *1:2 0.0005
*RES
1 *4:Y *2:1 0.01
2 *2:1 *6 0.025
*END
