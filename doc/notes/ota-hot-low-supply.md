# OTA gain and headroom at 85 C and 1.62 V

The sign-off corners pair 1.62 V with -20 C and 1.98 V with 85 C. The crossings run (`make crossings`, schematic,
no mismatch) also put 1.62 V with 85 C, on slow and on fast devices, and there the OTA misses both of its
rows in the ota_gain bench.

| Crossing | Gain at the nominal point | Least gain over +-0.3 V per side | Least Vds - Vdsat |
|---|---|---|---|
| ss_85C_1v62 | 86.0 dB | 74.5 dB | -20.7 mV (aux_p cascode XMpcasb) |
| ff_85C_1v62 | 83.8 dB | 75.5 dB | 31.8 mV (aux_p cascode XMpcasb) |

The limits are 80 dB and 50 mV. At 85 C every Vdsat is larger than at -20 C. At the nominal point the cascode
of the aux_p output stage, which drives the NMOS cascode gate, has its source at vsrc (1.31 V at ss) and keeps
0.20 V across it against a Vdsat of 0.22 V, and the output sources (XMsrcp1) keep 61 mV. At +-0.3 V per side
the gain falls by 8 to 12 dB. The bench checks headroom only at the nominal point, so which device leaves
saturation first at the ends of the swing has not been looked at yet.

The channel itself still works at these crossings. The settle bench gave 0.6 and 1.8 uV against 0.6 mV, and the
hold-loop and gain-boost margins stayed above 66 degrees. The fix belongs in the OTA core's and the aux
amplifiers' headroom budget (wider cascodes or lower cascode levels at high temperature), which is larger than a
crossings run should change, so both cases are kept as rows of the channel's configuration at 85 C and 1.62 V on
the ss and ff corners and stay open in the pending list.

A wider aux_p output cascode would not help. Its source sits at vbpc + Vsg and its margin is that minus the
output level and its Vdsat, which in strong inversion comes to vbpc + |Vth| - vout whatever its width. The
margin has to come from the levels: a lower NMOS cascode gate (a wider or shorter core cascode, which lowers
the aux_p output) or a cascode bias of the aux_p's own, away from the vbpc that also sets vsrc for the output
sources, which keep only 61 mV at this crossing.
