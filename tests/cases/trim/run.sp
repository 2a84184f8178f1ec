* known-answer case for benches/trim.py (written for the test, not a simulation): the unit probe line
XCU  cut 0 cap_cmim w=7.5u l=7.5u
.end
