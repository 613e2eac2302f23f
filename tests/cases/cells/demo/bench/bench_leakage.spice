* bench_leakage of the test cell demo: only its header is read (what it measures)
* usrail measures: i_supply
.end
