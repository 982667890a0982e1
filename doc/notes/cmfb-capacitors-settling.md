# CMFB capacitors slowed settling at 20 ns

The quieter OTA drives about 0.7 pF of source gates on ctrl, so the CMFB's sensing and refresh capacitors were
raised from 200 and 100 fF to 500 and 250 fF to keep their ratio to that load. They load each output in the
differential mode too, and settling 20 ns into hold at ss_m20C_1v62 read 0.608 mV against 0.6 mV (settle on
the cells of ec3bfca, extracted core), while the running output common mode barely moved (17.3 against 20.0 mV
at ff). The capacitors went back to 200 and 100 fF, and settling there reads 0.320 mV (settle on cae2b29,
extracted core). The output common-mode row holds at 15.2 mV at ff in the CI run of 94b8b27.
