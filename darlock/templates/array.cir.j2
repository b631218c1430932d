* {{ note }}
* 1 + {{ group }} units of {{ m }} npn13G2 each{% if s != m %} (the single unit of {{ s }}){% endif %}, diode-connected, the single unit at {{ k }} times the current of the {{ group }} together
.option seed={{ seed }}
.lib cornerHBT.lib {{ library }}
.temp {{ temperature }}

* one swept current: I into the {{ group }} units, k I into the single unit
Isweep 0 nx dc {{ nominal }}
Vx nx 0 0
Fsingle 0 na Vx {{ k }}
Fgroup 0 nb Vx 1
{% for index in range(s) -%}
XA{{ index }} na na 0 0 npn13G2 Nx=1
{% endfor -%}
{% for index in range(group * m) -%}
XB{{ index }} nb nb 0 0 npn13G2 Nx=1
{% endfor %}
.save V(na) V(nb)
.dc Isweep {{ low }} {{ high }} {{ step }}
.end
