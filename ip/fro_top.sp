* fro_top: tuning bias, ring core and five phase buffers
.subckt fro_top vctrl iref out0 out1 out2 out3 out4 vdd vss

xtune vctrl iref vtune vdd vss fro_tune
xcore p0 p1 p2 p3 p4 vtune vdd vss fro_core

* out[j] buffers p[-j mod 5], so out[j+1] rises 72 degrees after out[j]
xbuf0 p0 out0 vdd vss fro_buf
xbuf1 p4 out1 vdd vss fro_buf
xbuf2 p3 out2 vdd vss fro_buf
xbuf3 p2 out3 vdd vss fro_buf
xbuf4 p1 out4 vdd vss fro_buf

.ends fro_top
