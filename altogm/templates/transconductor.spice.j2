* transconductor: written by `altogm netlist` from {{ record }}, do not edit
* {{ units }} identical units per core device; the input drives the saturated devices MN2 and MP2
{%- if cascodes %}
* MN13 and MP11 cascode MN2 and MP2 to out, their gates on vcn and vcp
{%- endif %}
{%- if lead %}
* each unit's lead capacitor CL bypasses the degeneration at {{ lead.net }} to {{ lead.rail }}
{%- endif %}

.subckt transconductor {{ ports | join(' ') }}
{%- for unit in range(units) %}
X{{ 'MN1_%d' % unit }} nn vbn vss vss {{ mn1.kit_model }} w={{ mn1.w }} l={{ mn1.l }} nf=1 {{ diffusion(mn1.w) }}
{%- endfor %}
{%- for unit in range(units) %}
X{{ 'MN2_%d' % unit }} {{ 'cn' if cascodes else 'out' }} in nn vss {{ mn2.kit_model }} w={{ mn2.w }} l={{ mn2.l }} nf=1 {{ diffusion(mn2.w) }}
{%- endfor %}
{%- if cascodes %}
{%- for unit in range(units) %}
X{{ 'MN13_%d' % unit }} out vcn cn vss {{ mn13.kit_model }} w={{ mn13.w }} l={{ mn13.l }} nf=1 {{ diffusion(mn13.w) }}
{%- endfor %}
{%- endif %}
{%- for unit in range(units) %}
X{{ 'MP1_%d' % unit }} np vbp vpos {{ p_well }} {{ mp1.kit_model }} w={{ mp1.w }} l={{ mp1.l }} nf=1 {{ diffusion(mp1.w) }}
{%- endfor %}
{%- for unit in range(units) %}
X{{ 'MP2_%d' % unit }} {{ 'cp' if cascodes else 'out' }} in np {{ p_well }} {{ mp2.kit_model }} w={{ mp2.w }} l={{ mp2.l }} nf=1 {{ diffusion(mp2.w) }}
{%- endfor %}
{%- if cascodes %}
{%- for unit in range(units) %}
X{{ 'MP11_%d' % unit }} out vcp cp {{ p_well }} {{ mp11.kit_model }} w={{ mp11.w }} l={{ mp11.l }} nf=1 {{ diffusion(mp11.w) }}
{%- endfor %}
{%- endif %}
{%- if lead %}
{%- for unit in range(units) %}
X{{ 'CL_%d' % unit }} {{ lead.net }} {{ lead.rail }} {{ lead.kit_model }} w={{ lead.w }} l={{ lead.l }}
{%- endfor %}
{%- endif %}
.ends transconductor
