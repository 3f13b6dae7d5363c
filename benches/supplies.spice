* supplies, references and the output load, each with its source impedance
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vcommon common 0 0.25
Rcommon common VCM 2
Vreference reference 0 0
Rreference reference VREFN 2
Vbias bias_supply 0 {vdd}
Ireference bias_supply IREF 10u
Rreference_shunt bias_supply IREF 10meg
Cload OUT 0 1p
