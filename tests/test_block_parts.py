"""benches/spicerun.py's netlist forms of the drawn block, on a small flat netlist written by hand in the extraction's
form (tests/cases/block_flat.spice): parallel fingers merged into one line with m, and the two parts cut from it."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spicerun as sr  # noqa: E402

FLAT = (ROOT / "tests/cases/block_flat.spice").read_text()


def lines_of(text, name):
    body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return [ln for ln in body.splitlines()[1:] if ln.strip()]


def test_merge_parallel_counts_each_device_once():
    merged = sr.merge_parallel(FLAT)
    mos = [ln for ln in lines_of(merged, "pfd_cp_vcdl") if " sg13_lv_" in ln]
    # three fingers of one pmos (one written with drain and source exchanged, ad = as), two of one nmos, two alone
    assert sorted(re.search(r"m=(\d+)", ln).group(1) if "m=" in ln else "1" for ln in mos) == ["1", "1", "2", "3"]
    total = sum(int(re.search(r"m=(\d+)", ln).group(1)) if "m=" in ln else 1 for ln in mos)
    assert total == 7
    # an asymmetric finger (ad != as) is not taken as the same device with drain and source exchanged
    assert any("ad=0.3p" in ln for ln in mos)


def test_line_part_keeps_the_line_and_grounds_the_idle_nets():
    parts = sr.block_parts(sr.merge_parallel(FLAT))
    line = lines_of(parts, "pfd_cp_vcdl_line")
    text = "\n".join(line)
    assert "xvcdl_a" in text and "xpfd_q" in text          # the line's stage, the detector's buffer on fbd
    assert not re.search(r"\bup\b", text)                   # the pump's switch (on vctrl, gate on up) is out
    assert "Cc3 xvcdl_a vss 1f" in text                     # coupling to an idle net of the pump goes to vss
    assert not any(ln.startswith("Cc4") for ln in line)     # between two idle nets: out
    assert not any(ln.startswith("Cc5") for ln in line)     # between the supplies alone: out
    assert sum(" cap_cmim " in ln for ln in line) == 1      # C_lf on vctrl, not C_sw


def test_load_part_holds_the_capacitance_on_vctrl_and_csw():
    parts = sr.block_parts(sr.merge_parallel(FLAT))
    load = lines_of(parts, "pfd_cp_vcdl_load")
    assert sum(" cap_cmim " in ln for ln in load) == 2      # C_lf and C_sw
    assert not any(" sg13_lv_" in ln for ln in load)
    assert "Cc1 vctrl vss 2f" in load and "Cc2 csw vctrl 3f" in load
    assert not any(ln.startswith("Cc3") for ln in load)


def test_schematic_level_gives_the_whole_block_held():
    level = ".subckt pfd_cp_vcdl ref fbin fbd\nxpfd ref fbd up pfd\nxv fbin fbd vcdl\n.ends pfd_cp_vcdl\n"
    assert sr.block_parts(level) == sr.SCHEMATIC_PARTS
    assert sr.block_parts("* no block\n") == ""
