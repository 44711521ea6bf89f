set f0_ghz 135
set p1db_dbm 5
set psat_dbm 8
set vcc_v 2.5
set vcc_min_v 2.25
set vdd_v 1.2
set vdd_min_v 1.08
