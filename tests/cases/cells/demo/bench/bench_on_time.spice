* bench_on_time of the test cell demo: only its header is read (what it measures)
* usrail measures: t_on
.end
