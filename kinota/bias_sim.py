"""Operating points of the bias generator, and the production trim at 27 C."""

from __future__ import annotations

from .ngspice import SimulationError, run_deck
from .raw import read_raw_plots
from .trim import MID_CODE, TARGET_A, TRIM_TEMP_C, TRIM_VDD_V, choose_code, code_bits

CIRCUIT = """\
Bias trim search
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vreference reference 0 {{vbg}}
rreference reference vbg 1k
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbias vbg trim3 trim2 trim1 trim0 iota1 iota2 imon vdd 0 bias

* loads: OTA core bias diodes and the tester pin at 0.5 V
vsense1 iota1 load1 0
xload1 load1 load1 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vsense2 iota2 load2 0
xload2 load2 load2 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vtester imon tester 0
vpin tester 0 0.5

.options method=gear reltol=1e-4
"""

VECTORS = "i(vsense1) i(vsense2) i(vtester) i(vsupply)"


def operating_point(temp_c, vdd, code):
    bits = code_bits(code)
    lines = [f"option temp={temp_c}", f"alter vsupply dc={vdd}"]
    lines += [f"alter vtrim{3 - index} dc={vdd * bit}" for index, bit in enumerate(bits)]
    lines += ["op", f"write results.raw {VECTORS}"]
    return lines


def high_state_nodesets(vdd):
    """Starting guesses near the bias generator's high-current state.

    There vres sits near the supply with the pass gate low, the amplifier's tail and
    mirror nodes low and vbn high. A generator with one operating point returns from
    here to its regulated current; an operating point from no guess can land in either
    state, so it cannot show that a second one exists.
    """
    return (f".nodeset v(xbias.vres)={vdd - 0.04:.4g} v(xbias.pgate)=0.26 v(xbias.vbn)=0.6\n"
            ".nodeset v(xbias.xamp.tail)=0.24 v(xbias.xamp.mirror)=0.24\n")


def run_points(settings, points, deck_name, nodesets=""):
    """Operating points (temp_c, vdd, code) in one session, one raw plot each.

    nodesets: .nodeset lines for every point of the session.
    """
    workdir = settings["dir"]
    results = workdir / "results.raw"
    results.unlink(missing_ok=True)
    control = [".control", "set num_threads=1", "set appendwrite"]
    for point in points:
        control += operating_point(*point)
    control += [".endc", ".end"]
    circuit = CIRCUIT.format(header=settings["header"], netlist=settings["netlist"]) + nodesets
    run_deck(circuit + "\n".join(control) + "\n", workdir, deck_name)

    plots = read_raw_plots(results)
    if len(plots) != len(points):
        raise SimulationError(f"{results} holds {len(plots)} operating points, "
                              f"{len(points)} expected")
    # the sense sources read the current into each load, the tester source into the pin
    return [{name: float(plot[f"i({source})"][0].real)
             for name, source in (("iota1", "vsense1"), ("iota2", "vsense2"),
                                  ("imon", "vtester"))}
            for plot in plots]


def production_code(settings):
    """Code that production trim picks from imon at the mid code, 27 C and 1.2 V."""
    (measured,) = run_points(settings, [(TRIM_TEMP_C, TRIM_VDD_V, MID_CODE)], "trim_search")
    return choose_code(measured["imon"], TARGET_A)
