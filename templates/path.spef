*SPEF "IEEE 1481-1998"
*DESIGN "{{DESIGN}}"
*DATE ""
*VENDOR "docap"
*PROGRAM "docap::path::spef"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
{{PORTS}}

{{NETS}}
