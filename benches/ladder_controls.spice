* the ladder in normal operation: both halves on, its termination and test switches off
Vhigh high 0 {vdd}
Vlow low 0 0
RHA7 high HA7 50
RHA6 high HA6 50
RHA5 high HA5 50
RHA4 high HA4 50
RHA3 high HA3 50
RHA2 high HA2 50
RHA1 high HA1 50
RHB7 high HB7 50
RHB6 high HB6 50
RHB5 high HB5 50
RHB4 high HB4 50
RHB3 high HB3 50
RHB2 high HB2 50
RHB1 high HB1 50
RTERM low TERM 50
RTEN low TEN 50
RINJ7 low INJ7 50
RINJ6 low INJ6 50
RINJ5 low INJ5 50
RINJ4 low INJ4 50
RINJ3 low INJ3 50
RINJ2 low INJ2 50
RINJ1 low INJ1 50
RINJ0 low INJ0 50
