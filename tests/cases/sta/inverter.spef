*SPEF "IEEE 1481-1998"
*DESIGN "inverter"
*DATE ""
*VENDOR "afring"
*PROGRAM "afring tests"
*VERSION ""
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
a I
y O

*D_NET a 0.0015
*CONN
*P a I
*I i1:A I
*CAP
1 a 0.0015
*RES
1 a i1:A 0.001
*END

*D_NET y 0.0021
*CONN
*I i1:Y O
*P y O
*CAP
1 i1:Y 0.0021
*RES
1 i1:Y y 0.001
*END
