v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist {{ cell }}"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 {{ 20 * ports | length }} {}
L 4 60 {{ 20 * ports | length }} -60 {{ 20 * ports | length }} {}
L 4 -60 {{ 20 * ports | length }} -60 -20 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
T {{ '{' }}{{ cell }}{{ '}' }} -55 {{ 20 * ports | length + 5 }} 0 0 0.2 0.2 {}
{%- for port in ports %}
L 7 -80 {{ 20 * loop.index0 }} -60 {{ 20 * loop.index0 }} {}
B 5 -82.5 {{ 20 * loop.index0 - 2.5 }} -77.5 {{ 20 * loop.index0 + 2.5 }} {name={{ port }} dir=inout sim_pinnumber={{ loop.index }}}
T {{ '{' }}{{ port }}{{ '}' }} -55 {{ 20 * loop.index0 - 6 }} 0 0 0.15 0.15 {}
{%- endfor %}
