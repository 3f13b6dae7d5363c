Two-pole loop for the margin post's ports form: T = 1000 / ((1 + jf/100k)(1 + jf/200M)) at SUM

* first stage, unity gain with a pole at 200 MHz
G1 0 mid INN 0 1m
R1 mid 0 1k
C1 mid 0 0.795775p

* second stage, inverting, 1000 with a pole at 100 kHz
G2 SUM 0 mid 0 1m
R2 SUM 0 1meg
C2 SUM 0 1.591549p
Rinput INN 0 1e15

* the probe as in benches/loop.sp
Vprobe SUM INN dc 0 portnum 1
Vinject inject 0 dc 0 portnum 2
Cinject inject SUM 1u

.control
set numdgt=10
set wr_singlescale
let block = @cinject[capacitance]
set book = $curplot
sp dec 20 1k 10g
let z22 = z_2_2 - 1 / (2 * pi * j(frequency) * {$book}.block)
wrdata two_pole_ports.dat z_1_1 z_1_2 z_2_1 z22
.endc
.end
