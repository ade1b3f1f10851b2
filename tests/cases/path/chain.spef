*SPEF "ieee 1481-1999"
*DESIGN "chain"
*DATE "23:23:52 Sunday December 20, 2026"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in
*2 n1
*3 n2
*4 n3
*5 n4
*6 n5
*7 out
*8 u2_a1
*9 u2_a2
*10 u2_b1
*11 u2_c1
*12 u3_a0
*13 u3_a1
*14 u4_a
*15 u4_b
*16 u4_cout
*17 u5_a
*18 u5_c
*19 u6_a2_n
*20 u6_b1
*21 u6_b2
*22 u1
*23 u2
*24 u3
*25 u4
*26 u5
*27 u6

*PORTS
in I
out O
u2_a1 I
u2_a2 I
u2_b1 I
u2_c1 I
u3_a0 I
u3_a1 I
u4_a I
u4_b I
u5_a I
u5_c I
u6_a2_n I
u6_b1 I
u6_b2 I

*D_NET *1 0.00133852
*CONN
*P in I
*I *22:A I *D sky130_fd_sc_hd__buf_8
*CAP
1 in 0.000669261
2 *22:A 0.000669261
*RES
1 in *22:A 30.7861 
*END

*D_NET *2 0.000513652
*CONN
*I *23:B2 I *D sky130_fd_sc_hd__a221oi_1
*I *22:X O *D sky130_fd_sc_hd__buf_8
*CAP
1 *23:B2 0.00022187
2 *22:X 0.00022187
3 *23:B2 *23:A1 5.37482e-05
4 *23:B2 *23:A2 1.61631e-05
*RES
1 *22:X *23:B2 29.4715 
*END

*D_NET *3 0.000598879
*CONN
*I *24:S I *D sky130_fd_sc_hd__mux2i_2
*I *23:Y O *D sky130_fd_sc_hd__a221oi_1
*CAP
1 *24:S 0.000229036
2 *23:Y 0.000229036
3 *24:S *23:A1 1.16726e-05
4 *24:S *23:A2 1.09551e-05
5 *24:S *24:A0 0.00011818
*RES
1 *23:Y *24:S 30.0261 
*END

*D_NET *4 0.00085359
*CONN
*I *25:CIN I *D sky130_fd_sc_hd__fa_1
*I *24:Y O *D sky130_fd_sc_hd__mux2i_2
*CAP
1 *25:CIN 0.000412883
2 *24:Y 0.000412883
3 *25:CIN *25:A 2.7823e-05
*RES
1 *24:Y *25:CIN 34.9934 
*END

*D_NET *5 0.000606937
*CONN
*I *26:B I *D sky130_fd_sc_hd__nor3_4
*I *25:SUM O *D sky130_fd_sc_hd__fa_1
*CAP
1 *26:B 0.000303468
2 *25:SUM 0.000303468
*RES
1 *25:SUM *26:B 31.6899 
*END

*D_NET *6 0.0465201
*CONN
*I *27:A1_N I *D sky130_fd_sc_hd__o2bb2ai_1
*I *26:Y O *D sky130_fd_sc_hd__nor3_4
*CAP
1 *27:A1_N 0.00100239
2 *26:Y 0
3 *6:6 0.0232601
4 *6:4 0.0222577
*RES
1 *26:Y *6:4 11.589 
2 *6:4 *6:6 624.375 
3 *6:6 *27:A1_N 39.7894 
*END

*D_NET *7 0.0017299
*CONN
*P out O
*I *27:Y O *D sky130_fd_sc_hd__o2bb2ai_1
*CAP
1 out 0.000578786
2 *27:Y 0.000578786
3 out *27:B1 3.25584e-05
4 out *27:B2 0.000539774
*RES
1 *27:Y out 32.8874 
*END

*D_NET *8 0.00200815
*CONN
*P u2_a1 I
*I *23:A1 I *D sky130_fd_sc_hd__a221oi_1
*CAP
1 u2_a1 0.000565323
2 *23:A1 0.000565323
3 *23:A1 *23:A2 0.000389707
4 *23:A1 *23:C1 0.000422379
5 *23:B2 *23:A1 5.37482e-05
6 *24:S *23:A1 1.16726e-05
*RES
1 u2_a1 *23:A1 34.1601 
*END

*D_NET *9 0.00204199
*CONN
*P u2_a2 I
*I *23:A2 I *D sky130_fd_sc_hd__a221oi_1
*CAP
1 u2_a2 0.000371233
2 *23:A2 0.000371233
3 *23:A2 *23:B1 0.00051093
4 *23:A2 *23:C1 0.000371771
5 *23:A1 *23:A2 0.000389707
6 *23:B2 *23:A2 1.61631e-05
7 *24:S *23:A2 1.09551e-05
*RES
1 u2_a2 *23:A2 32.7696 
*END

*D_NET *10 0.00159418
*CONN
*P u2_b1 I
*I *23:B1 I *D sky130_fd_sc_hd__a221oi_1
*CAP
1 u2_b1 0.000369718
2 *23:B1 0.000369718
3 *23:B1 *23:C1 0.000343815
4 *23:A2 *23:B1 0.00051093
*RES
1 u2_b1 *23:B1 29.809 
*END

*D_NET *11 0.0022033
*CONN
*P u2_c1 I
*I *23:C1 I *D sky130_fd_sc_hd__a221oi_1
*CAP
1 u2_c1 0.000532668
2 *23:C1 0.000532668
3 *23:C1 *24:A0 0
4 *23:A1 *23:C1 0.000422379
5 *23:A2 *23:C1 0.000371771
6 *23:B1 *23:C1 0.000343815
*RES
1 u2_c1 *23:C1 33.6747 
*END

*D_NET *12 0.00184073
*CONN
*P u3_a0 I
*I *24:A0 I *D sky130_fd_sc_hd__mux2i_2
*CAP
1 u3_a0 0.000802182
2 *24:A0 0.000802182
3 *24:A0 *24:A1 0.00011818
4 *23:C1 *24:A0 0
5 *24:S *24:A0 0.00011818
*RES
1 u3_a0 *24:A0 34.8835 
*END

*D_NET *13 0.00171465
*CONN
*P u3_a1 I
*I *24:A1 I *D sky130_fd_sc_hd__mux2i_2
*CAP
1 u3_a1 0.000798234
2 *24:A1 0.000798234
3 *24:A0 *24:A1 0.00011818
*RES
1 u3_a1 *24:A1 34.136 
*END

*D_NET *14 0.00137273
*CONN
*P u4_a I
*I *25:A I *D sky130_fd_sc_hd__fa_1
*CAP
1 u4_a 0.000672455
2 *25:A 0.000672455
3 *25:A *25:B 0
4 *25:CIN *25:A 2.7823e-05
*RES
1 u4_a *25:A 19.2743 
*END

*D_NET *15 0.00148921
*CONN
*P u4_b I
*I *25:B I *D sky130_fd_sc_hd__fa_1
*CAP
1 u4_b 0.000744604
2 *25:B 0.000744604
3 *25:A *25:B 0
*RES
1 u4_b *25:B 21.2524 
*END

*D_NET *17 0.001299
*CONN
*P u5_a I
*I *26:A I *D sky130_fd_sc_hd__nor3_4
*CAP
1 u5_a 0.000649501
2 *26:A 0.000649501
3 *26:A *26:C 0
*RES
1 u5_a *26:A 30.2243 
*END

*D_NET *18 0.00149516
*CONN
*P u5_c I
*I *26:C I *D sky130_fd_sc_hd__nor3_4
*CAP
1 u5_c 0.000747581
2 *26:C 0.000747581
3 *26:A *26:C 0
*RES
1 u5_c *26:C 32.6187 
*END

*D_NET *19 0.00141328
*CONN
*P u6_a2_n I
*I *27:A2_N I *D sky130_fd_sc_hd__o2bb2ai_1
*CAP
1 u6_a2_n 0.000446995
2 *27:A2_N 0.000446995
3 *27:A2_N *27:B1 0.000519294
*RES
1 u6_a2_n *27:A2_N 29.3938 
*END

*D_NET *20 0.00183589
*CONN
*P u6_b1 I
*I *27:B1 I *D sky130_fd_sc_hd__o2bb2ai_1
*CAP
1 u6_b1 0.000377755
2 *27:B1 0.000377755
3 *27:B1 *27:B2 0.000528528
4 out *27:B1 3.25584e-05
5 *27:A2_N *27:B1 0.000519294
*RES
1 u6_b1 *27:B1 32.2204 
*END

*D_NET *21 0.00166691
*CONN
*P u6_b2 I
*I *27:B2 I *D sky130_fd_sc_hd__o2bb2ai_1
*CAP
1 u6_b2 0.000299302
2 *27:B2 0.000299302
3 out *27:B2 0.000539774
4 *27:B1 *27:B2 0.000528528
*RES
1 u6_b2 *27:B2 30.2243 
*END
