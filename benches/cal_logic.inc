* calibration logic in d_cosim, between the clock, enable and comparator nets and the channel's logic inputs

atologic [clk en cmp] [dclk den dcmp] tologic
.model tologic adc_bridge(in_low=0.6 in_high=1.0 rise_delay=0.1n fall_delay=0.1n)

asar [dclk den dcmp] [dt5 dt4 dt3 dt2 dt1 dt0 dhalf dcal dores dstrobe ddone dspare] null sar
.model sar d_cosim simulation="$ROOT/build/logic/cal_sar_cosim.so" delay=0.1n

atoanalog [dt5 dt4 dt3 dt2 dt1 dt0 dhalf dcal dores dstrobe ddone] [lt5 lt4 lt3 lt2 lt1 lt0 lhalf lcal lores lstrobe done] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* the logic's output drivers, 50 ohm each
Rlt5 lt5 trim5 50
Rlt4 lt4 trim4 50
Rlt3 lt3 trim3 50
Rlt2 lt2 trim2 50
Rlt1 lt1 trim1 50
Rlt0 lt0 trim0 50
Rlhalf lhalf half 50
Rlcal lcal cal 50
Rlores lores ores 50
Rlstrobe lstrobe strobe 50
