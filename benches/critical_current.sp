critical_current: zin of {{ subckt }} over a V_DD1 sweep at {{ corner.name }}
* Rendered by eggtimer from the resonator include. The motional branch is left
* out, C0 stays across XI and XO, and every point prints V_DD1, its current and
* Re(Z_in) at f_s.
{% include "testbench.j2" %}

* resonator without its motional branch, driven across the port
CRES XI XO {c0}
IAC XO XI dc 0 ac 1

.control
option numdgt=8
foreach supply {{ supplies | join(" ") }}
  alter VDD1 dc = $supply
{% if cascode %}
  let gate = $supply - {{ "%.10g" % conditions.vbp_below }}
  alter VBP dc = $&gate
{% endif %}
  op
  let idd1 = -i(vdd1)
  set current = "$&idd1"
  ac lin 1 $&fs $&fs
  let rezin = real(v(xi) - v(xo))
  echo "point $supply $current $&rezin"
  destroy all
end
.endc
.end
