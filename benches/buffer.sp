neper-quad audio buffer: loop gain, gain and supply current
* ==============================================================================
* buffer.sp  audio buffer loop gain, offset and supply current
* ==============================================================================

.include ../cells/nq_bias.spice
.include ../cells/nq_buffer.spice

* default for runs by hand
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply    vdd         0           {vdd}
* buffer supply current
vbuffer    vdd         vdd_buffer  0
iref       vdd         iref        1u
xbias      vdd         0           iref   vbn_lim  vbn  nq_bias

* ------------------------------------------------------------------------------
* Gilbert outputs
* ------------------------------------------------------------------------------

* 20 kOhm loads, each with a 10 uA sink of ten reference fingers
xloadp     vdd         gilp        0      sky130_fd_pr__res_high_po  w=1  l=60.4
xloadn     vdd         giln        0      sky130_fd_pr__res_high_po  w=1  l=60.4
xsinkp     gilp        vbn         0   0  sky130_fd_pr__nfet_01v8  w=20  l=2  nf=10  ad=5.8  as=5.8  pd=45.8  ps=45.8
xsinkn     giln        vbn         0   0  sky130_fd_pr__nfet_01v8  w=20  l=2  nf=10  ad=5.8  as=5.8  pd=45.8  ps=45.8

* differential test current
isignal    gilp        giln        dc 0  ac 0

* ------------------------------------------------------------------------------
* Buffer and load
* ------------------------------------------------------------------------------

xbuffer    vdd_buffer  0  gilp  giln  vbn  audio  audio_ref  nq_buffer

cload      audio       0           10p
rload      audio       audio_ref   1meg
cref       audio_ref   0           10p

* loop injection
* A current across the buffer's output resistor is the Norton form of a voltage
* source in series with it, so the loop is broken exactly there without a
* source inside the cell. This holds because the kit's resistor has no
* capacitance between its ends, and its resistance is read at the operating
* point.
ivoltage   xbuffer.out  audio      dc 0  ac 0
icurrent   0            audio      dc 0  ac 0

.control
set num_threads=1

* operating point
op
let idd_ua = i(vbuffer) * 1e6
let audio_dc_v = v(audio)
let offset_mv = (v(audio) - v(audio_ref)) * 1e3
let rout = (v(xbuffer.out) - v(audio)) / @r.xbuffer.xrout.rbody[i]
print idd_ua
print audio_dc_v
print offset_mv

* voltage injection, 1 A across rout
alter ivoltage acmag = 1
ac dec 50 1 1g
alter ivoltage acmag = 0

* current injection into audio
alter icurrent acmag = 1
ac dec 50 1 1g
alter icurrent acmag = 0

* differential drive
alter isignal acmag = 1u
ac dec 50 1 1g

* ------------------------------------------------------------------------------
* Loop gain, Middlebrook's double injection
* ------------------------------------------------------------------------------

* The break lies between the output resistor and the pin. In the first run
* the injected 1 A stands for a series source of rout volts.
let voltage_gain = -(ac1.v(audio) - op1.rout) / ac1.v(audio)
let resistor_share = (ac2.v(audio) - ac2.v(xbuffer.out)) / op1.rout
let current_gain = resistor_share / (1 - resistor_share)
let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)

let loop_magnitude = db(loop)
let loop_margin = 180 + 180 / pi * cph(loop)
let frequency_mhz = real(frequency) / 1e6
meas ac ugf_mhz find frequency_mhz when loop_magnitude=0
meas ac phase_margin_deg find loop_margin when loop_magnitude=0
meas ac loop_gain_db find loop_magnitude at=1

* closed-loop gain, audio against audio_ref
let gain = db((v(audio) - v(audio_ref)) / (v(gilp) - v(giln)))
meas ac gain_db find gain at=1k

* ------------------------------------------------------------------------------
* Offset at balance at both supply ends
* ------------------------------------------------------------------------------

alter vsupply dc = 1.62
op
let offset_low_mv = (v(audio) - v(audio_ref)) * 1e3
print offset_low_mv
alter vsupply dc = 1.98
op
let offset_high_mv = (v(audio) - v(audio_ref)) * 1e3
print offset_high_mv
.endc

.end
