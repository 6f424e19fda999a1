* transconductor: written by `altogm netlist` from {{ record }}, do not edit
* {{ units }} identical units per core device; the input drives the saturated devices MN2 and MP2

.subckt transconductor {{ ports | join(' ') }}
{%- for unit in range(units) %}
X{{ 'MN1_%d' % unit }} nn vbn vss vss {{ mn1.kit_model }} w={{ mn1.w }} l={{ mn1.l }} nf=1 {{ diffusion(mn1.w) }}
{%- endfor %}
{%- for unit in range(units) %}
X{{ 'MN2_%d' % unit }} out in nn vss {{ mn2.kit_model }} w={{ mn2.w }} l={{ mn2.l }} nf=1 {{ diffusion(mn2.w) }}
{%- endfor %}
{%- for unit in range(units) %}
X{{ 'MP1_%d' % unit }} np vbp vpos {{ p_well }} {{ mp1.kit_model }} w={{ mp1.w }} l={{ mp1.l }} nf=1 {{ diffusion(mp1.w) }}
{%- endfor %}
{%- for unit in range(units) %}
X{{ 'MP2_%d' % unit }} out in np {{ p_well }} {{ mp2.kit_model }} w={{ mp2.w }} l={{ mp2.l }} nf=1 {{ diffusion(mp2.w) }}
{%- endfor %}
.ends transconductor
