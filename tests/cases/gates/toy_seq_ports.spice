* toy_seq: port list for the gate-level converter's tests
.subckt toy_seq EN CLK HOLD0 HOLD1 FC VCCD VSSD
.ends toy_seq
