"""DC shift of each high-impedance node that drives a gate, through gate current."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun  # noqa: E402

# int1 is simulated from its extraction, whose devices are numbered, so the gates to switch off in system b are
# found by the high-impedance nodes they sit on
INT1_NODES = {"vds", "r2t", "vsd", "vo", "vocm", "gp", "gn", "gap", "gan"}
INT1 = "xb_loads.x1"

NAMES = ("switched_gates", "switched_gate_current_pa", "leak_shift_pct")


def int1_gates(netlist):
    """The int1 devices of system b whose gates are on its high-impedance nodes, PMOS and NMOS."""
    found = {"sg13_lv_pmos": [], "sg13_lv_nmos": []}
    for name, _drain, gate, _source, model in spicerun.mos_devices(netlist, "sdm_int1"):
        if gate in INT1_NODES:
            found[model].append(f"{INT1}.{name}")
    if not found["sg13_lv_pmos"] or not found["sg13_lv_nmos"]:
        raise spicerun.BenchError("sdm_int1 in the netlist has no PMOS or no NMOS gate on its bias nodes")
    return found["sg13_lv_pmos"], found["sg13_lv_nmos"]


def continued(names, per_line=4):
    """Names for a list of the control language, four to a line."""
    lines = [" ".join(names[index:index + per_line]) for index in range(0, len(names), per_line)]
    return "\n+ ".join(lines)


def leak_deck(settings, pmos, nmos):
    return spicerun.deck("kaskade-sdm leak: DC shift of each high-impedance node that drives a gate", settings,
                         DECK.format(int1_pmos=continued(pmos), int1_nmos=continued(nmos)))


def main():
    settings = spicerun.environment()
    directory = pathlib.Path(settings["SIGNOFF_DIR"])
    pmos, nmos = int1_gates(pathlib.Path(settings["SIGNOFF_NETLIST"]).read_text())
    logs = spicerun.run_decks(directory, {"leak": leak_deck(settings, pmos, nmos)})
    printed = [line for line in logs["leak"].splitlines() if spicerun.FIGURE.match(line)]
    spicerun.figures(logs["leak"], NAMES)
    print("\n".join(printed))


# The deck: two identical systems at the same operating point. In system b the gate current of every gate on the
# listed nodes is switched off in its device model (swigate = 0), and each node's shift is its value in a
# against b. The DAC filters' own bypass switches cannot serve as the short, because with their gates at vdd their
# tunnelling current moves VBN2 by 0.2% at fast_hot.
DECK = """\
* supply, reference, trim code 8
vdd vdd 0 {{vdd}}
vref vref_src 0 0.5
rref vref_src vref 1k
vt3 t3_src 0 {{vdd}}
rt3 t3_src t3 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
vlow low 0 0

.include $ROOT/benches/lib/bias_loads.spice

* system a, as built
xa_bias vref t0 t1 t2 t3 xa_vds xa_vds2 xa_vs xa_vocm xa_vth xa_vtl xa_vcmo xa_vbn1 xa_vbn2 xa_ib1 xa_ib2 vdd 0 sdm_bias
rcmo_a xa_vcmo 0 100k
ccmo_a xa_vcmo 0 1n
xa_loads xa_vcmo xa_vds xa_vds2 xa_vs xa_vocm xa_vocm xa_vth xa_vtl xa_vbn1 xa_vbn2 xa_ib1 xa_ib2 low low low vdd 0 bias_loads

* system b, the reference
xb_bias vref t0 t1 t2 t3 xb_vds xb_vds2 xb_vs xb_vocm xb_vth xb_vtl xb_vcmo xb_vbn1 xb_vbn2 xb_ib1 xb_ib2 vdd 0 sdm_bias
rcmo_b xb_vcmo 0 100k
ccmo_b xb_vcmo 0 1n
xb_loads xb_vcmo xb_vds xb_vds2 xb_vs xb_vocm xb_vocm xb_vth xb_vtl xb_vbn1 xb_vbn2 xb_ib1 xb_ib2 low low low vdd 0 bias_loads

.options klu

.control
* gates whose current is switched off in system b
set pmos = ( {int1_pmos}
+ xb_bias.xloops.xmrega_ref xb_bias.xloops.xmregb_ref
+ xb_loads.x2.xmap1 xb_loads.x2.xman1 xb_bias.xloops.xmvcm_pass
+ xb_bias.xloops.xmaref_pass
+ xb_bias.xloops.xmvsd_fb xb_bias.xloops.xmvsd_pa xb_bias.xloops.xmvsd_pb xb_bias.xloops.xmregxa_ref
+ xb_bias.xloops.xmregxb_ref xb_bias.xloops.xmvs_ref xb_bias.xloops.xmvs_fb )
set nmos = ( {int1_nmos}
+ xb_loads.x2.xmq xb_loads.x2.xmr
+ xb_bias.xloops.xmvcm_in xb_bias.xloops.xmrepa xb_bias.xloops.xmrepb
+ xb_bias.xloops.xmrepa_cas xb_bias.xloops.xmrepb_cas
+ xb_loads.x2.xmcp xb_loads.x2.xmcn
+ xb_loads.xdac2.xmtail0 xb_loads.xdac2.xmcb_copy xb_loads.xdac2.xmlp_bypass
+ xb_bias.xloops.xmrepxa_cas xb_bias.xloops.xmrepxb_cas xb_bias.xloops.xmvs_sink
+ xb_bias.xloops.xmrepxa_top xb_bias.xloops.xmrepxa_bottom xb_bias.xloops.xmrepxb_top xb_bias.xloops.xmrepxb_bottom )
foreach device $pmos
  altermod {{$device}}:sg13g2_lv_pmos_psp swigate=0
end
foreach device $nmos
  altermod {{$device}}:sg13g2_lv_nmos_psp swigate=0
end
op

* The switched gates must draw nothing in b.
let residue = 0
let switched = 0
foreach device $pmos
  let switched = switched + 1
  let residue = residue + abs(@n.{{$device}}.nsg13_lv_pmos[igs]) + abs(@n.{{$device}}.nsg13_lv_pmos[igd])
end
foreach device $nmos
  let switched = switched + 1
  let residue = residue + abs(@n.{{$device}}.nsg13_lv_nmos[igs]) + abs(@n.{{$device}}.nsg13_lv_nmos[igd])
end
let residue_pa = 1e12*residue
echo "switched_gates = $&switched"
echo "switched_gate_current_pa = $&residue_pa"

* shift of each node
set names = ( vds vds2 vocm vcmo_in replica_b_gate dac1_bias dac2_filter
+ replica_a_out replica_a_drain replica_b_out replica_b_drain
+ int1_p_out int1_p_drain int1_n_out int1_n_drain int2_p_out int2_p_drain int2_n_out int2_n_drain
+ aref_out ref_top vcmo_out vcmo
+ vs vs_tap vs_feedback vs_out replica_vsd replica_r2 replica_vsd_out replica_aux_a_out replica_aux_b_out
+ int1_vsd int1_r2 int1_vsd_out int1_aux_p_out int1_aux_n_out )
set nodes = ( _vds _vds2 _vocm _bias.xloops.r065 _bias.xloops.r0525 _vbn1 _loads.xdac2.gf
+ _bias.xloops.rga _bias.da _bias.xloops.rgb _bias.db
+ _loads.x1.gp _loads.x1.dp _loads.x1.gn _loads.x1.dn _loads.x2.gp _loads.x2.dp _loads.x2.gn _loads.x2.dn
+ _bias.xloops.aref_o _bias.xloops.r_top _bias.xloops.vcm_o _vcmo
+ _vs _bias.xloops.vtl_11 _bias.vsf _bias.xloops.vs_o _bias.xloops.vsd _bias.r2t _bias.xloops.vsd_o
+ _bias.xloops.rxa _bias.xloops.rxb
+ _loads.x1.vsd _loads.x1.r2t _loads.x1.vo _loads.x1.gap _loads.x1.gan )
let worst = 0
let k = 0
foreach name $names
  let k = k + 1
  set node = $nodes[$&k]
  let shift_pct = 100*abs(v(xa$node) - v(xb$node))/abs(v(xb$node))
  echo "leak_{{$name}}_pct = $&shift_pct"
  let worst = max(worst, shift_pct)
end
* DAC1 is simulated from its extraction, whose devices have no names to switch, so its filter is judged by
* the drop across its resistor in system a, which only gate and switch leakage can cause.
let dac1_shift_pct = 100*abs(v(xa_loads.xdac1.gf) - v(xa_vbn1))/abs(v(xa_vbn1))
echo "leak_dac1_filter_pct = $&dac1_shift_pct"
let worst = max(worst, dac1_shift_pct)

if residue gt 0
  let worst = 100
end
echo "leak_shift_pct = $&worst"
.endc
.end"""


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as error:
        print(f"leak: {error}", file=sys.stderr)
        sys.exit(1)
