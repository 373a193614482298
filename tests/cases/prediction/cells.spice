.subckt track_hold vdd vss
.ends
