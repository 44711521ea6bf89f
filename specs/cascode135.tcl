# cascode135: targets of the 135 GHz differential npn13G2 cascode output cell (the embedded default spec).
# Read from the sizing step on, in a safe interpreter that allows only `set`.
set f0_ghz 135
set p1db_dbm 5
set psat_dbm 8
set vcc_v 2.5
set vcc_min_v 2.25
set vdd_v 1.2
set vdd_min_v 1.08
