*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE ""
*VENDOR "zarc"
*PROGRAM "zarc tests"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
ring_in I
GATE_N I
ring_out O

*D_NET net0 4
*CONN
*I stage0:GCLK O
*I stage1:CLK I *L 1.5
*CAP
1 stage0:GCLK 1
2 net0:1 2
3 stage1:CLK 1
*RES
1 stage0:GCLK net0:1 500
2 net0:1 stage1:CLK 500
*END

*D_NET ring_out 3
*CONN
*I stage1:GCLK O
*P ring_out O *L 2.25
*CAP
1 stage1:GCLK 0.75
2 ring_out:1 1.5
3 ring_out 0.75
*RES
1 stage1:GCLK ring_out:1 125
2 ring_out:1 ring_out 125
*END
