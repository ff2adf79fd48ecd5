{%- if own %}
.lib {{ kit.models.library }} {{ corner.section }}
.include {{ netlist }}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}
{%- endif %}
