* Stress bench input and control lines
* Written by scripts/stimulus.tcl, which holds the conversion list. Run it again rather than edit this file.
*
* Conversion 0 is reset, and R0 of conversion n lies at 10 ns + n us.
* Conversion 1: calibration, 0 V, code 64
* Conversion 2: normal, 2.05 V, code 256
* Conversion 3: normal, 4.1 V, code 512
* Conversion 4: normal, 6.15 V, code 768
* Conversion 5: normal, 8.19 V, code 1023
* Conversion 6: normal, 8.19 V, code 1023
* Conversion 7: normal, 7.8 V, code 975
* Conversion 8: normal, 0.2 V, code 25

VIN vin_src 0 pwl(0 0 1610.00n 0 1630.00n 2.05 2610.00n 2.05
+ 2630.00n 4.1 3610.00n 4.1 3630.00n 6.15 4610.00n 6.15
+ 4630.00n 8.19 6610.00n 8.19 6630.00n 7.8 7610.00n 7.8
+ 7630.00n 0.2)

VTOPRST toprst_src 0 pwl(0 {vdd} 1260.10n {vdd} 1260.40n 0 1947.60n 0
+ 1947.90n {vdd} 2260.10n {vdd} 2260.40n 0 2947.60n 0
+ 2947.90n {vdd} 3260.10n {vdd} 3260.40n 0 3947.60n 0
+ 3947.90n {vdd} 4260.10n {vdd} 4260.40n 0 4947.60n 0
+ 4947.90n {vdd} 5260.10n {vdd} 5260.40n 0 5947.60n 0
+ 5947.90n {vdd} 6260.10n {vdd} 6260.40n 0 6947.60n 0
+ 6947.90n {vdd} 7260.10n {vdd} 7260.40n 0 7947.60n 0
+ 7947.90n {vdd} 8260.10n {vdd} 8260.40n 0 8947.60n 0
+ 8947.90n {vdd})
VHOLD hold_src 0 pwl(0 0 1322.60n 0 1322.90n {vdd} 2010.10n {vdd}
+ 2010.40n 0 2322.60n 0 2322.90n {vdd} 3010.10n {vdd}
+ 3010.40n 0 3322.60n 0 3322.90n {vdd} 4010.10n {vdd}
+ 4010.40n 0 4322.60n 0 4322.90n {vdd} 5010.10n {vdd}
+ 5010.40n 0 5322.60n 0 5322.90n {vdd} 6010.10n {vdd}
+ 6010.40n 0 6322.60n 0 6322.90n {vdd} 7010.10n {vdd}
+ 7010.40n 0 7322.60n 0 7322.90n {vdd} 8010.10n {vdd}
+ 8010.40n 0 8322.60n 0 8322.90n {vdd})
VTRACK track_src 0 pwl(0 0 2041.35n 0 2041.65n {vdd} 2291.35n {vdd}
+ 2291.65n 0 3041.35n 0 3041.65n {vdd} 3291.35n {vdd}
+ 3291.65n 0 4041.35n 0 4041.65n {vdd} 4291.35n {vdd}
+ 4291.65n 0 5041.35n 0 5041.65n {vdd} 5291.35n {vdd}
+ 5291.65n 0 6041.35n 0 6041.65n {vdd} 6291.35n {vdd}
+ 6291.65n 0 7041.35n 0 7041.65n {vdd} 7291.35n {vdd}
+ 7291.65n 0 8041.35n 0 8041.65n {vdd} 8291.35n {vdd}
+ 8291.65n 0)
VCAL cal_src 0 pwl(0 0 1041.35n 0 1041.65n {vdd} 1291.35n {vdd}
+ 1291.65n 0)
VLATCH latch_src 0 pwl(0 0 1322.60n 0 1322.90n {vdd} 1947.60n {vdd}
+ 1947.90n 0 2322.60n 0 2322.90n {vdd} 2947.60n {vdd}
+ 2947.90n 0 3322.60n 0 3322.90n {vdd} 3947.60n {vdd}
+ 3947.90n 0 4322.60n 0 4322.90n {vdd} 4947.60n {vdd}
+ 4947.90n 0 5322.60n 0 5322.90n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6322.60n 0 6322.90n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7322.60n 0 7322.90n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8322.60n 0 8322.90n {vdd} 8947.60n {vdd}
+ 8947.90n 0)
VD9 d9_src 0 pwl(0 0 1322.60n 0 1322.90n {vdd} 1385.10n {vdd}
+ 1385.40n 0 2322.60n 0 2322.90n {vdd} 2385.10n {vdd}
+ 2385.40n 0 3322.60n 0 3322.90n {vdd} 3947.60n {vdd}
+ 3947.90n 0 4322.60n 0 4322.90n {vdd} 4947.60n {vdd}
+ 4947.90n 0 5322.60n 0 5322.90n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6322.60n 0 6322.90n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7322.60n 0 7322.90n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8322.60n 0 8322.90n {vdd} 8385.10n {vdd}
+ 8385.40n 0)
VD8 d8_src 0 pwl(0 0 1385.10n 0 1385.40n {vdd} 1447.60n {vdd}
+ 1447.90n 0 2385.10n 0 2385.40n {vdd} 2947.60n {vdd}
+ 2947.90n 0 3385.10n 0 3385.40n {vdd} 3447.60n {vdd}
+ 3447.90n 0 4385.10n 0 4385.40n {vdd} 4947.60n {vdd}
+ 4947.90n 0 5385.10n 0 5385.40n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6385.10n 0 6385.40n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7385.10n 0 7385.40n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8385.10n 0 8385.40n {vdd} 8447.60n {vdd}
+ 8447.90n 0)
VD7 d7_src 0 pwl(0 0 1447.60n 0 1447.90n {vdd} 1510.10n {vdd}
+ 1510.40n 0 2447.60n 0 2447.90n {vdd} 2510.10n {vdd}
+ 2510.40n 0 3447.60n 0 3447.90n {vdd} 3510.10n {vdd}
+ 3510.40n 0 4447.60n 0 4447.90n {vdd} 4510.10n {vdd}
+ 4510.40n 0 5447.60n 0 5447.90n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6447.60n 0 6447.90n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7447.60n 0 7447.90n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8447.60n 0 8447.90n {vdd} 8510.10n {vdd}
+ 8510.40n 0)
VD6 d6_src 0 pwl(0 {vdd} 1322.60n {vdd} 1322.90n 0 1510.10n 0
+ 1510.40n {vdd} 1947.60n {vdd} 1947.90n 0 2510.10n 0
+ 2510.40n {vdd} 2572.60n {vdd} 2572.90n 0 3510.10n 0
+ 3510.40n {vdd} 3572.60n {vdd} 3572.90n 0 4510.10n 0
+ 4510.40n {vdd} 4572.60n {vdd} 4572.90n 0 5510.10n 0
+ 5510.40n {vdd} 5947.60n {vdd} 5947.90n 0 6510.10n 0
+ 6510.40n {vdd} 6947.60n {vdd} 6947.90n 0 7510.10n 0
+ 7510.40n {vdd} 7947.60n {vdd} 7947.90n 0 8510.10n 0
+ 8510.40n {vdd} 8572.60n {vdd} 8572.90n 0)
VD5 d5_src 0 pwl(0 0 1572.60n 0 1572.90n {vdd} 1635.10n {vdd}
+ 1635.40n 0 2572.60n 0 2572.90n {vdd} 2635.10n {vdd}
+ 2635.40n 0 3572.60n 0 3572.90n {vdd} 3635.10n {vdd}
+ 3635.40n 0 4572.60n 0 4572.90n {vdd} 4635.10n {vdd}
+ 4635.40n 0 5572.60n 0 5572.90n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6572.60n 0 6572.90n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7572.60n 0 7572.90n {vdd} 7635.10n {vdd}
+ 7635.40n 0 8572.60n 0 8572.90n {vdd} 8635.10n {vdd}
+ 8635.40n 0)
VD4 d4_src 0 pwl(0 0 1635.10n 0 1635.40n {vdd} 1697.60n {vdd}
+ 1697.90n 0 2635.10n 0 2635.40n {vdd} 2697.60n {vdd}
+ 2697.90n 0 3635.10n 0 3635.40n {vdd} 3697.60n {vdd}
+ 3697.90n 0 4635.10n 0 4635.40n {vdd} 4697.60n {vdd}
+ 4697.90n 0 5635.10n 0 5635.40n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6635.10n 0 6635.40n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7635.10n 0 7635.40n {vdd} 7697.60n {vdd}
+ 7697.90n 0 8635.10n 0 8635.40n {vdd} 8947.60n {vdd}
+ 8947.90n 0)
VD3 d3_src 0 pwl(0 0 1697.60n 0 1697.90n {vdd} 1760.10n {vdd}
+ 1760.40n 0 2697.60n 0 2697.90n {vdd} 2760.10n {vdd}
+ 2760.40n 0 3697.60n 0 3697.90n {vdd} 3760.10n {vdd}
+ 3760.40n 0 4697.60n 0 4697.90n {vdd} 4760.10n {vdd}
+ 4760.40n 0 5697.60n 0 5697.90n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6697.60n 0 6697.90n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7697.60n 0 7697.90n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8697.60n 0 8697.90n {vdd} 8947.60n {vdd}
+ 8947.90n 0)
VD2 d2_src 0 pwl(0 0 1760.10n 0 1760.40n {vdd} 1822.60n {vdd}
+ 1822.90n 0 2760.10n 0 2760.40n {vdd} 2822.60n {vdd}
+ 2822.90n 0 3760.10n 0 3760.40n {vdd} 3822.60n {vdd}
+ 3822.90n 0 4760.10n 0 4760.40n {vdd} 4822.60n {vdd}
+ 4822.90n 0 5760.10n 0 5760.40n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6760.10n 0 6760.40n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7760.10n 0 7760.40n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8760.10n 0 8760.40n {vdd} 8822.60n {vdd}
+ 8822.90n 0)
VD1 d1_src 0 pwl(0 0 1822.60n 0 1822.90n {vdd} 1885.10n {vdd}
+ 1885.40n 0 2822.60n 0 2822.90n {vdd} 2885.10n {vdd}
+ 2885.40n 0 3822.60n 0 3822.90n {vdd} 3885.10n {vdd}
+ 3885.40n 0 4822.60n 0 4822.90n {vdd} 4885.10n {vdd}
+ 4885.40n 0 5822.60n 0 5822.90n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6822.60n 0 6822.90n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7822.60n 0 7822.90n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8822.60n 0 8822.90n {vdd} 8885.10n {vdd}
+ 8885.40n 0)
VD0 d0_src 0 pwl(0 0 1885.10n 0 1885.40n {vdd} 1947.60n {vdd}
+ 1947.90n 0 2885.10n 0 2885.40n {vdd} 2947.60n {vdd}
+ 2947.90n 0 3885.10n 0 3885.40n {vdd} 3947.60n {vdd}
+ 3947.90n 0 4885.10n 0 4885.40n {vdd} 4947.60n {vdd}
+ 4947.90n 0 5885.10n 0 5885.40n {vdd} 5947.60n {vdd}
+ 5947.90n 0 6885.10n 0 6885.40n {vdd} 6947.60n {vdd}
+ 6947.90n 0 7885.10n 0 7885.40n {vdd} 7947.60n {vdd}
+ 7947.90n 0 8885.10n 0 8885.40n {vdd} 8947.60n {vdd}
+ 8947.90n 0)
