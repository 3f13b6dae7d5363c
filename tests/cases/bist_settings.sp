Cosmatch bist settings case: two settings before the transient, one after it
Rload OUT 0 1k
.control
set xtrtol=7
set maxwarns=3
tran 100p 3.95u 0 5n
set wr_singlescale
wrdata bist.dat v(out)
rusage time
.endc
.end
