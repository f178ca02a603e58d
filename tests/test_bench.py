from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ihp" / "core_gain.sp"


def _lines():
    return BENCH.read_text().splitlines()


def test_title_line_and_supply():
    lines = _lines()
    assert lines[0].startswith("* core_gain")
    assert any(line.startswith(".param vdd={vdd}") for line in lines)


def test_instance_matches_the_ports(core):
    instance = next(line for line in _lines() if line.upper().startswith("XDUT"))
    nodes = instance.split()[1:-1]
    assert instance.split()[-1] == "fia_core"
    assert len(nodes) == len(core.ports)
    assert [n.lower() for n in nodes[:7]] == ["vdd", "vss", "vcm", "inp", "inn", "outp", "outn"]


def test_prints_the_row_figure_and_the_signed_gain():
    text = BENCH.read_text()
    assert "print a_op a_op_db" in text
    assert "let a_op_db = 20 * log10(abs(a_op))" in text


def test_load_follows_the_cl_parameter():
    # signoff sets .param cl for the rows that run the bench at other loads
    loads = [line.split() for line in _lines() if line.upper().startswith(("CLP", "CLN"))]
    assert [load[1:] for load in loads] == [["outp", "0", "{cl}"], ["outn", "0", "{cl}"]]
