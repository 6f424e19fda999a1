* offset: {{ samples | length }} mismatch samples of the core and the replica, {{ corner }}_mm, {{ temperature }} C, seed {{ seed }}, from {{ record }}
.lib {{ library }} {{ corner }}_mm
.temp {{ temperature }}
.option seed={{ seed }}
{{ iteration_limits }}
.include transconductor.spice

* ONE SAMPLE
* The core and the replica share vpos, which MP10 feeds and an ideal loop holds so that the replica's vm equals the
* reference's vmref. The bias filters and the cascode and well biases are ideal. dv is the input less vm, and out
* is held at vm from outside.
.subckt offset_sample vdd dv out vm
* reference, one cascoded N unit
iref vdd vmref dc {{ "%.6g" % reference_current }}
XMN11 xr vmref 0 0 {{ mn1.kit_model }} w={{ mn1.w }} l={{ mn1.l }} nf=1 {{ diffusion(mn1.w) }}
XMN12 yr vmref xr 0 {{ mn2.kit_model }} w={{ mn2.w }} l={{ mn2.l }} nf=1 {{ diffusion(mn2.w) }}
XMN15 vmref vcn yr 0 {{ mn13.kit_model }} w={{ mn13.w }} l={{ mn13.l }} nf=1 {{ diffusion(mn13.w) }}

* pass device and its loop
{%- for unit in range(mp10.units) %}
XMP10_{{ unit }} vpos g10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ mp10.w }} l={{ mp10.l }} nf=1 {{ diffusion(mp10.w) }}
{%- endfor %}
bg10 g10 0 v = max(0, min(v(vdd), 0.6 + {{ hold_gain }} * (v(vm) - v(vmref))))

* replica, one unit of each core device
XMN3 xn vm 0 0 {{ mn1.kit_model }} w={{ mn1.w }} l={{ mn1.l }} nf=1 {{ diffusion(mn1.w) }}
XMN4 yn vm xn 0 {{ mn2.kit_model }} w={{ mn2.w }} l={{ mn2.l }} nf=1 {{ diffusion(mn2.w) }}
XMN14 vm vcn yn 0 {{ mn13.kit_model }} w={{ mn13.w }} l={{ mn13.l }} nf=1 {{ diffusion(mn13.w) }}
XMP3 xp vm vpos vnw {{ mp1.kit_model }} w={{ mp1.w }} l={{ mp1.l }} nf=1 {{ diffusion(mp1.w) }}
XMP4 yp vm xp vnw {{ mp2.kit_model }} w={{ mp2.w }} l={{ mp2.l }} nf=1 {{ diffusion(mp2.w) }}
XMP12 vm vcp yp vnw {{ mp11.kit_model }} w={{ mp11.w }} l={{ mp11.l }} nf=1 {{ diffusion(mp11.w) }}

* n-well at vpos less the forward bias, cascode gates off vm
evnw vnwx 0 vpos 0 1
vfw vnwx vnw dc {{ "%.6g" % forward }}
ecn vcnx 0 vm 0 1
vcasn vcn vcnx dc {{ "%.6g" % vcn_above }}
ecp vcpx 0 vm 0 1
vcasp vcpx vcp dc {{ "%.6g" % vcp_below }}

* ideal bias filters
evbn vbn 0 vm 0 1
evbp vbp 0 vm 0 1

* core
ein in dv vm 0 1
{{ core }}
.ends offset_sample

vdd vdd 0 {{ supplies[0] }}
{%- if method == "sweep" %}
vsweep dv 0 dc 0
{%- endif %}

* SAMPLES
{%- if method == "servo" %}
* hs moves each sample's input until its output, held at vm through vo, carries no current
{%- else %}
* every sample's input on one swept source, its output held at vm through vo
{%- endif %}
{%- for sample in samples %}
xs{{ sample }} vdd {{ "dv" if method == "sweep" else "dv_%d" % sample }} out_{{ sample }} vm_{{ sample }} offset_sample
eo_{{ sample }} od_{{ sample }} 0 vm_{{ sample }} 0 1
vo_{{ sample }} out_{{ sample }} od_{{ sample }} dc 0
{%- if method == "servo" %}
hs_{{ sample }} dv_{{ sample }} 0 vo_{{ sample }} {{ "%g" % servo_gain }}
{%- endif %}
{%- endfor %}

.control
set num_threads=1
set noaskquit
{%- for vdd in supplies %}
alter vdd dc = {{ vdd }}
{%- if method == "servo" %}
op
{%- for sample in samples %}
let vos = 1000 * v(dv_{{ sample }})
echo vos_{{ label(vdd) }}_mv_{{ sample }} = $&vos
{%- endfor %}
{%- else %}
* the servo's check: each sample's zero of output current on a sweep of the input
dc vsweep {{ "%g" % sweep[0] }} {{ "%g" % sweep[1] }} {{ "%g" % sweep[2] }}
{%- for sample in samples %}
meas dc cross_{{ sample }} when i(vo_{{ sample }})=0
let vos = 1000 * cross_{{ sample }}
echo vos_{{ label(vdd) }}_mv_{{ sample }} = $&vos
{%- endfor %}
{%- endif %}
destroy all
{%- endfor %}
echo altogm offset finished
.endc
.end
