# ==============================================================================
# test_assembly_check.py : schematic against extraction as device graphs
# ==============================================================================

import pytest

from railclamp import assembly_check

# ------------------------------------------------------------------------------
# Netlists of known answer
# ------------------------------------------------------------------------------
# A small macro in the shape of the real one: a two-device string in its own
# subcircuit, two parallel array units, a resistor chain with its body on VDD,
# a test switch and a well junction.

CHAIN = """\
.subckt chain TOP BOT WELL VSS
xq1 WELL TOP mid VSS npn13G2 Nx=1 le=0.96u we=0.12u
xq2 WELL mid BOT VSS npn13G2 Nx=1 le=0.96u we=0.12u
.ends chain
"""

MACRO = """\
* macro of known wiring
.subckt macro VDD VSS TEST TPAD
xstring ANODE BASE WELL VSS chain
xu1 VDD BASE VSS VSS npn13G2 Nx=4
xu2 VDD BASE VSS VSS npn13G2 Nx=4
xr1 RTOP r1 VDD rhigh w=0.5u l=96.41u
xr2 r1 WELL VDD rhigh w=0.5u l=96.41u
xra VDD ANODE VDD rhigh w=0.5u l=96.41u
xro BASE VSS VSS rppd w=0.5u l=78.5u
xp1 RTOP TEST VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xp2 RTOP TEST TPAD VDD sg13_hv_pmos w=2u l=1u ng=1
xwell VDD VSS ddnwpsub ab=1e-11 pb=1e-5
.ends macro
"""

# Magic's order and names: devices shuffled, nets renamed, parasitics and a
# shorted dummy added, the resistor ends given the other way round
EXTRACTED = """\
* macro: flat extraction
.subckt macro VDD VSS TEST TPAD
C0 a_1# VSS 1.2f
C1 VDD
+ VSS 3.4f
X4 a_3# a_4# VDD rhigh l=96.41u w=0.5u
X0 VDD a_2# VSS VSS npn13g2 le=70n we=0.9u
X7 a_5# a_6# a_2# VSS npn13g2 le=70n we=0.9u
X1 a_5# a_1# a_6# VSS npn13g2 le=70n we=0.9u
X2 a_3# TEST VDD VDD sg13_hv_pmos w=2u l=1u
X3 a_4# a_5# VDD rhigh l=96.41u w=0.5u
X5 a_2# VSS VSS rppd l=78.5u w=0.5u
X9 VDD a_2# VSS VSS npn13g2 le=70n we=0.9u
X8 VSS VSS VSS VSS npn13g2 le=70n we=0.9u
X6 a_1# VDD VDD rhigh l=96.41u w=0.5u
X10 a_3# TEST TPAD VDD sg13_hv_pmos w=2u l=1u
xnwell_1 VDD VSS ddnwpsub ab=1e-11 pb=1e-5
.ends macro
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def run(tmp_path, capsys, extracted=EXTRACTED, macro=MACRO, chain=CHAIN):
    files = [write(tmp_path, "macro.spice", macro), write(tmp_path, "chain.spice", chain)]
    status = assembly_check.main([str(path) for path in files] + ["--top", "macro", "--extracted",
                                                                   str(write(tmp_path, "extracted.spice", extracted))])
    return status, capsys.readouterr().out.splitlines()


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# ------------------------------------------------------------------------------
# Match
# ------------------------------------------------------------------------------
def test_match(tmp_path, capsys):
    status, lines = run(tmp_path, capsys)
    assert status == 0
    assert lines[-1].startswith("assembly check: MATCH, 11 devices")
    assert "ignored (extracted): 1 npn13g2 with every terminal on VSS" in lines
    assert "ignored (extracted): 2 parasitic capacitors" in lines
    assert any(line.startswith("count: npn13g2") and " 4 schematic" in line and " 4 extracted" in line for line in lines)


def test_parallel_devices_in_another_order_match(tmp_path, capsys):
    units = "X0 VDD a_2# VSS VSS npn13g2 le=70n we=0.9u\n"
    moved = changed(EXTRACTED, units, "").replace(".ends macro", units + ".ends macro")
    switches = "X2 a_3# TEST VDD VDD sg13_hv_pmos w=2u l=1u\n"
    moved = changed(moved, switches, "").replace("X10", switches + "X10")
    status, lines = run(tmp_path, capsys, extracted=moved)
    assert status == 0, lines


def test_exchanged_resistor_ends_and_mos_sides_match(tmp_path, capsys):
    flipped = changed(EXTRACTED, "X4 a_3# a_4# VDD rhigh", "X4 a_4# a_3# VDD rhigh")
    flipped = changed(flipped, "X10 a_3# TEST TPAD VDD", "X10 TPAD TEST a_3# VDD")
    status, lines = run(tmp_path, capsys, extracted=flipped)
    assert status == 0, lines


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------
def test_device_missing_from_the_extraction(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, extracted=changed(EXTRACTED, "X5 a_2# VSS VSS rppd l=78.5u w=0.5u\n", ""))
    assert status == 1
    assert any(line.startswith("count: rppd") and line.endswith("differ") and "1 schematic" in line
               and "0 extracted" in line for line in lines)
    assert lines[-1].startswith("assembly check: DIFFER")


def test_device_missing_from_the_schematic(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, macro=changed(MACRO, "xu2 VDD BASE VSS VSS npn13G2 Nx=4\n", ""))
    assert status == 1
    assert any(line.startswith("count: npn13g2") and "3 schematic" in line and "4 extracted" in line for line in lines)


@pytest.mark.parametrize("old, new", [
    ("X7 a_5# a_6# a_2# VSS", "X7 a_5# a_2# a_6# VSS"),          # base and emitter of the lower string device
    ("X2 a_3# TEST VDD VDD", "X2 TEST a_3# VDD VDD"),            # gate and drain of P1
    ("X6 a_1# VDD VDD rhigh", "X6 VDD VDD a_1# rhigh"),          # end and body of RA
])
def test_two_nets_exchanged_on_one_device(tmp_path, capsys, old, new):
    status, lines = run(tmp_path, capsys, extracted=changed(EXTRACTED, old, new))
    assert status == 1
    assert any(line.startswith("wiring:") for line in lines)
    assert not any(line.endswith("differ") for line in lines)


def test_port_wired_to_the_wrong_net(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, extracted=changed(EXTRACTED, "X10 a_3# TEST TPAD VDD", "X10 a_3# TEST VDD VDD"))
    assert status == 1
    assert any(line.startswith("wiring:") and "TPAD" in line for line in lines)


def test_ports_exchanged_on_the_schematic(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, macro=changed(MACRO, "xp1 RTOP TEST VDD VDD", "xp1 RTOP TPAD VDD VDD"))
    assert status == 1


def test_port_missing(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, extracted=changed(EXTRACTED, ".subckt macro VDD VSS TEST TPAD",
                                                            ".subckt macro VDD VSS TEST"))
    assert status == 1
    assert "port: TPAD only in the schematic netlist" in lines


def test_equal_colour_counts_but_other_graph(tmp_path, capsys):
    """A ring of six resistors against two rings of three, which refinement alone cannot part."""
    ring = ".subckt ring VDD\n" + "".join(f"xr{index} n{index} n{(index + 1) % 6} VDD rhigh w=0.5u l=1u\n" for index in range(6)) \
        + ".ends ring\n"
    pairs = [(0, 1), (1, 2), (2, 0), (3, 4), (4, 5), (5, 3)]
    rings = ".subckt ring VDD\n" + "".join(f"X{index} a_{low}# a_{high}# VDD rhigh l=1u w=0.5u\n"
                                          for index, (low, high) in enumerate(pairs)) + ".ends ring\n"
    top = write(tmp_path, "ring.spice", ring)
    extracted = write(tmp_path, "rings.spice", rings)
    status = assembly_check.main([str(top), "--top", "ring", "--extracted", str(extracted)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert any("no one-to-one map" in line for line in lines)
    assert assembly_check.main([str(top), "--top", "ring", "--extracted", str(top)]) == 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    status = assembly_check.main([str(tmp_path / "none.spice"), "--top", "macro", "--extracted", str(tmp_path / "none.spice")])
    assert status == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("assembly check: ERROR, no file")


def test_empty_extraction_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, extracted="\n")
    assert status == 2
    assert "is empty" in lines[-1]


@pytest.mark.parametrize("garbled", [
    EXTRACTED.replace(".ends macro\n", ""),                                        # cut short
    EXTRACTED.replace("X5 a_2# VSS VSS rppd", "X5 a_2# VSS VSS rppdd"),            # unknown model
    EXTRACTED.replace("C0 a_1# VSS 1.2f", "Q0 a_1# VSS VSS qnpn"),                 # primitive device
    EXTRACTED.replace("X4 a_3# a_4# VDD rhigh", "X4 a_3# l=1u a_4# VDD rhigh"),    # parameter among nodes
    EXTRACTED.replace("X0 VDD a_2# VSS VSS npn13g2", "X0 VDD a_2# VSS npn13g2"),   # terminal missing
    EXTRACTED.replace(".subckt macro", ".subckt other"),                           # no top cell
    "\x00\x01binary",
])
def test_garbled_extraction_fails(tmp_path, capsys, garbled):
    status, lines = run(tmp_path, capsys, extracted=garbled)
    assert status == 2
    assert lines[-1].startswith("assembly check: ERROR")


def test_schematic_without_a_subcircuit_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, chain="* chain left out\n")
    assert status == 2
    assert "no subcircuit chain" in lines[-1]
