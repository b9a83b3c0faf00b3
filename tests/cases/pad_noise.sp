matched 6 dB resistive pad at 290 K
* ==============================================================================
* pad_noise.sp    noise figure of a 6 dB pad, known to be 6.02 dB
* ==============================================================================
* Source and load are noiseless so that only the pad's resistors count.

.temp 16.85
VS      emf   0    dc 0 ac 1
RS      emf   in   50 noisy=0
R1      in    0    150.48
R2      in    out  37.35
R3      out   0    150.48
RL      out   0    50 noisy=0

.control
noise v(out) vs lin 3 3.4e9 4.5e9 1
setplot noise1
set filetype=ascii
write pad_noise.raw all
.endc
.end
