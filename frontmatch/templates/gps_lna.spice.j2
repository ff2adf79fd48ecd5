* gps_lna: current-reuse inverter LNA, {{ kit.name }} at {{ kit.vdd }} V
* Rendered by front-match from frontmatch/templates/gps_lna.spice.j2 and designs/{{ kit.name }}.toml; do not edit.
{%- import 'devices_' ~ kit.name ~ '.j2' as device with context %}

.subckt gps_lna RFIN RFOUT IBIAS VDD VSS

* bias reference and cascode gate
{{ device.res('Rc', 'IBIAS', 'VB') }}
{{ device.res('Rcas', 'IBIAS', 'CG') }}
{{ device.mos('MB2', 'VB', 'CG', 'NB', 'VSS') }}
{{ device.mos('MB1', 'NB', 'VB', 'VSS', 'VSS') }}
{{ device.mim('Cvb', 'VB', 'VSS') }}
{{ device.mim('Ccas', 'CG', 'VSS') }}

* input network
{{ device.spiral('Lg', 'RFIN', 'G') }}
{{ device.mim('C1', 'G1', 'G') }}
{{ device.mim('C3', 'G3', 'G') }}
{{ device.res('Rb', 'VB', 'G1') }}
{{ device.mim('Cex', 'G1', 'S') }}

* transconductors and cascode
{{ device.mos('M1', 'A', 'G1', 'S', 'VSS') }}
{{ device.spiral('Ls', 'S', 'VSS') }}
{{ device.mos('M2', 'OUT', 'CG', 'A', 'VSS') }}
{{ device.mos('M3', 'OUT', 'G3', 'VDD', 'VDD') }}
{{ device.res('Rf', 'OUT', 'G3') }}

* tank and output
{{ device.spiral('Ld', 'OUT', 'T') }}
{{ device.mim('Cb', 'T', 'VSS') }}
{{ device.mim('Ct', 'OUT', 'VSS') }}
{{ device.mim('Co', 'OUT', 'RFOUT') }}

.ends gps_lna
