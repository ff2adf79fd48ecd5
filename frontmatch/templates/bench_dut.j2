XDUT RFIN RFOUT IBIAS VDD VSS gps_lna
Vsupply VDD 0 {vdd}
Vground VSS 0 0
* IBIAS takes a {{ '%g' | format(design.ibias_ua) }} uA reference current from off the chip, an ideal source here
{%- set feed = corner.ibias_feed | default(none) %}
{%- if feed %}
Ireference VDD IBIAS_SOURCE {{ (design.ibias_ua * 1e-6) | round(9) }}
Lfeed IBIAS_SOURCE IBIAS_WIRE {{ feed.henry }}
Rfeed IBIAS_WIRE IBIAS {{ feed.ohm }}
{%- if feed.farad %}
Cfeed IBIAS_SOURCE 0 {{ feed.farad }}
{%- endif %}
{%- else %}
Ireference VDD IBIAS {{ (design.ibias_ua * 1e-6) | round(9) }}
{%- endif %}
