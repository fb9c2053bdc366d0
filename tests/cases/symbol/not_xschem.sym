.subckt tia_pair inp inn tail d1a d1b d2a d2b vss
.ends
