{%- if own %}
.lib {{ kit.models.library }} {{ corner.section }}
{%- if kit.models.resistor_library is defined %}
.lib {{ kit.models.resistor_library }} res_{{ corner.res | default('typ') }}
.lib {{ kit.models.capacitor_library }} cap_{{ corner.cap | default('typ') }}
{%- endif %}
.include {{ models }}
.include {{ netlist }}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}
{%- endif %}
