Cosmatch bist case without a transient in its control section
Rload OUT 0 1k
.control
set xtrtol=7
op
rusage time
.endc
.end
