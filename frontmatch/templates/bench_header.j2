{%- if own %}
.lib {{ kit.models.library }} {{ corner.section }}
.include {{ models }}
.include {{ netlist }}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}
{%- endif %}
