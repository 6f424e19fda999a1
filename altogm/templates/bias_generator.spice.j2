* bias_generator: written by `altogm netlist` from {{ record }}, do not edit
* step 1, the vpos path: the n-well driver and the bias filters are not drawn yet, so vnw is a port and vm is
* brought out for the bench's bias sources
{%- if probe %}
* loop-break copy: the gate of {{ probe }} is on port probe, cut from its driver's net {{ probe_net }}
{%- endif %}

.subckt {{ name }} {{ ports | join(' ') }}
{%- for title, parts in sections %}
* {{ title | upper }}
{%- for part, nets in parts %}
{%- for unit in range(part.units) %}
{%- if part.capacitor %}
X{{ part.name }}_{{ unit }} {{ nets | join(' ') }} {{ part.kit_model }} w={{ part.w }} l={{ part.l }}
{%- else %}
X{{ part.name }}_{{ unit }} {{ nets | join(' ') }} {{ part.kit_model }} w={{ part.w }} l={{ part.l }} nf=1 {{ diffusion(part.w) }}
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
.ends {{ name }}
