* case_and2: the port line is all that char reads before simulation
.subckt case_and2 A B VGND VNB VPB VPWR Y
.ends case_and2
