* {{ note }}
* 1 + 8 units of {{ m }} npn13G2 each, diode-connected, the single unit at {{ k }} times the current
.option seed={{ seed }}
.lib cornerHBT.lib {{ library }}
.temp {{ temperature }}

* one swept current: I into the eight units, k I into the single unit
Isweep 0 nx dc {{ nominal }}
Vx nx 0 0
Fsingle 0 na Vx {{ k }}
Feight 0 nb Vx 1
{% for index in range(m) -%}
XA{{ index }} na na 0 0 npn13G2 Nx=1
{% endfor -%}
{% for index in range(8 * m) -%}
XB{{ index }} nb nb 0 0 npn13G2 Nx=1
{% endfor %}
.save V(na) V(nb)
.dc Isweep {{ low }} {{ high }} {{ step }}
.end
