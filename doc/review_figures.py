import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tia.spice import parse_figures  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BEGIN = ".. review figures: written by doc/review_figures.py"
END = ".. end of review figures"
FIGURES = (
    ("istack_left_ua", "left stack current (uA)", 5),
    ("istack_right_ua", "right stack current (uA)", 5),
    ("g_left_ms", "left G (mS)", 5),
    ("g_right_ms", "right G (mS)", 5),
    ("input_margin_v", "least Vds - Vdsat of M1, M2, M5, M6 (V)", 10),
    ("cascode_margin_v", "least Vds - Vdsat of M3, M4, M7, M8 (V)", 10),
    ("inverting_gain", "V(inb)/V(in) at 10 MHz (real part)", 11),
    ("cascode_current_ua", "M3 current (uA)", 12),
    ("follower_current_ua", "follower current (uA)", 11),
    ("v1_dc_v", "v1 (V)", 5),
    ("v2_margin_v", "vdd - v2 (V)", 5),
    ("follower_n_margin_v", "M9 Vds - Vdsat (V)", 6),
    ("follower_p_margin_v", "M10 Vsd - Vsdsat (V)", 6),
    ("follower_bias_n_headroom_v", "vdd - vbsn (V)", 6),
    ("follower_bias_p_headroom_v", "vbsp (V)", 6),
    ("pair_vov_v", "pair overdrive (V)", 1),
    ("pair_margin_v", "pair Vds - Vdsat (V)", 1),
    ("tail_margin_v", "tail Vds - Vdsat (V)", 1),
    ("body_bias_v", "n-well forward bias vdd - vnw (V)", 21),
    ("mon_ratio_db", "monitor ratio at code 8 (dB)", 2),
    ("peak_db", "peaking (dB)", 16),
    ("bw_ghz", "bandwidth (GHz)", 16),
    ("zt_dbohm", "transimpedance (dBOhm)", 16),
    ("imbalance_hf_pct", "imbalance of outp and outn at 0.5 and 1 GHz (%)", 17),
    ("phase_hf_deg", "phase error of outp and outn at 0.5 and 1 GHz (deg)", 17),
    ("flat_db", "deepest dip below the 10 MHz value (dB)", 17),
    ("advantage_db", "supply rejection of the differential output over a single one at 100 MHz (dB)", 18),
)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: review_figures.py LABEL   (the run, named in the text)")
    values = {}
    for corner in CORNERS:
        values[corner] = {}
        for config, bench in (("op", "op"), ("tia", "ac"), ("tia", "psrr")):
            log = ROOT / "build" / "signoff" / config / "spec" / bench / corner / "run.log"
            if not log.is_file():
                sys.exit(f"review_figures: {log} does not exist; run signoff first")
            values[corner].update(parse_figures(log.read_text()))

    lines = [BEGIN, "", f"Figures of the {sys.argv[1]}: operating points from the op bench (signoff/op.toml, on the",
             "schematic, whose DC point the capacitance-only extraction keeps), the rows from the monitor",
             "ratio to the dip from the ac bench and the last one from the psrr bench (signoff/tia.toml,",
             "with tia_core and tia_hpbuf extracted).",
             "The number after each figure is the finding that it measures: 1 to 9 in the order of the first table, 10 to 16 as numbered in the second, 17 to 22 as the review of the drawn macro numbers them.", ""]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Figure (finding)")
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, label, finding in FIGURES:
        lines.append(f"   * - {label} ({finding})")
        for corner in CORNERS:
            if name not in values[corner]:
                sys.exit(f"review_figures: the op, ac and psrr benches printed no {name} at {corner}")
            lines.append(f"     - {values[corner][name]:.3g}")
    lines += ["", END]

    path = ROOT / "doc" / "design_review.rst"
    text = path.read_text()
    if BEGIN in text:
        head, rest = text.split(BEGIN, 1)
        tail = rest.split(END, 1)[1]
    else:
        head, tail = text.rstrip("\n") + "\n\n", "\n"
    path.write_text(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    main()
