* vmid_ac.sp  vmid noise by source and output impedance
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, enable and block under test
* -----------------------------------------------------------------------------
vdd    vdd    0  {vdd} ac 1
ven    en     0  {vdd}
xbias  en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias

* -----------------------------------------------------------------------------
* Consumer diodes and the vmid pins of the pump and the oscillator
* -----------------------------------------------------------------------------
xdosc  ibosc  ibosc  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdbuf1 ibbuf1 ibbuf1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdbuf2 ibbuf2 ibbuf2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdcp   ibcp   ibcp   0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdvmon ibvmon ibvmon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
cmid   vmid   0  171f

* test current into vmid for the output impedance, zero in the noise run
iprobe 0 vmid dc 0 ac 0

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Noise at vmid by source
* -----------------------------------------------------------------------------
* Ten points a decade from 10 kHz: index 10 is 100 kHz, 20 is 1 MHz, 30 is 10 MHz.
noise v(vmid) vdd dec 10 10k 100meg 1
setplot noise1
let total = onoise_spectrum
let buffer_sq = 0 * total
foreach dev xmvn.msky130_fd_pr__nfet_01v8 xmvp.msky130_fd_pr__pfet_01v8_lvt xmvu.msky130_fd_pr__pfet_01v8 xmvt.msky130_fd_pr__pfet_01v8_lvt xmv1.msky130_fd_pr__pfet_01v8_lvt xmv2.msky130_fd_pr__pfet_01v8_lvt xmv3.msky130_fd_pr__nfet_01v8_lvt xmv4.msky130_fd_pr__nfet_01v8_lvt xmvs.msky130_fd_pr__pfet_01v8 xmvo.msky130_fd_pr__nfet_01v8_lvt xmvg.msky130_fd_pr__nfet_01v8 xmvd.msky130_fd_pr__nfet_01v8
  let buffer_sq = buffer_sq + onoise.m.xbias.{$dev}^2
end
let divider_sq = onoise.m.xbias.xmb1.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xmb2.msky130_fd_pr__nfet_01v8^2
foreach segment xrb0 xrb1 xrb2 xrb3 xrb4 xrb5
  foreach part rbody rhead
    let divider_sq = divider_sq + onoise_r.xbias.{$segment}.{$part}^2
  end
end
let buffer = sqrt(buffer_sq)
let divider = sqrt(divider_sq)
setplot const

* -----------------------------------------------------------------------------
* Output impedance of vmid
* -----------------------------------------------------------------------------
alter iprobe ac = 1
ac dec 20 100k 10g
let zout      = abs(v(vmid))
let zout_peak = vecmax(zout)
let f_peak    = vecmax((zout ge zout_peak) * frequency)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let noise_1m_nv          = noise1.total[20] * 1e9
let buffer_noise_100k_nv = noise1.buffer[10] * 1e9
let buffer_noise_1m_nv   = noise1.buffer[20] * 1e9
let buffer_noise_10m_nv  = noise1.buffer[30] * 1e9
let divider_noise_1m_nv  = noise1.divider[20] * 1e9
let zout_1m_ohm          = zout[20]
let zout_100m_ohm        = zout[60]
let zout_peak_ohm        = zout_peak
let zout_peak_mhz        = f_peak / 1e6
print noise_1m_nv buffer_noise_100k_nv buffer_noise_1m_nv buffer_noise_10m_nv divider_noise_1m_nv
print zout_1m_ohm zout_100m_ohm zout_peak_ohm zout_peak_mhz
.endc

.end
