* small: ntap guard ring, written by lib/guardring.tcl
.subckt small B
.ends small
