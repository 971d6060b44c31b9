# ---------------------------------------------------------------------------
# test_stability_bench.py - booster-loop probes in the buffer netlist
# ---------------------------------------------------------------------------
import math
import re
import shutil

import pytest

import stability_bench as bench
from conftest import CASES
from test_loop_gain import make_folder

HEADER = "* tt\n.param vdd=3.3\n"


def probe_of(name):
    return bench.probe_netlist((CASES / name).read_text())


def probe_lines(copy):
    start = copy.index(f".subckt {bench.PROBE_CELL}")
    return copy[start:].splitlines()


def device(copy, name):
    lines = [line for line in probe_lines(copy) if line.split()[0] == name]
    assert len(lines) == 1, name
    return lines[0].split()


def names(found):
    return {gate: [element.name for element in devices] for gate, devices in found.items()}


# ---------------------------------------------------------------------------
# Netlists that pass
# ---------------------------------------------------------------------------

def test_one_piece_moves_both_gates():
    copy, found = probe_of("stability_one_piece.spice")
    assert names(found) == {"gn": ["x6"], "gp": ["x9"], "xvr_fold": ["x42"]}
    assert probe_lines(copy)[0].split()[2:] == list(bench.BUFFER_PORTS) + [
        "gn", "gn_fwd", "gp", "gp_fwd", "xvr_fold", "xvr_fold_fwd", "a", "xota_c"]
    assert device(copy, "x6")[1:5] == ["xota_nsplit", "gn_fwd", "v2n", "vss"]
    assert device(copy, "x9")[1:5] == ["v2p", "gp_fwd", "xota_psplit", "vdd"]

    # booster outputs, caps and wiring stay on gn and gp
    assert device(copy, "x11")[1:5] == ["gn", "ncas", "xlower_nsrc", "vss"]
    assert device(copy, "x15")[1:3] == ["gn", "vss"]
    assert device(copy, "x16")[1:3] == ["gp", "vss"]
    assert device(copy, "cw2") == ["cw2", "gn", "xota_nsplit", "1.2f"]
    assert device(copy, "x12")[2] == "v2n"
    body = probe_lines(copy)[1:]
    assert sum("gn_fwd" in line.split() for line in body) == 1
    assert sum("gp_fwd" in line.split() for line in body) == 1

    # the follower's shunt alone moves; its fold node keeps the cascode and the zero
    assert device(copy, "x42")[1:5] == ["vr", "xvr_fold_fwd", "vss", "vss"]
    assert device(copy, "x41")[1:3] == ["xvr_fold", "ncas"]
    assert device(copy, "x43")[1:3] == ["xvr_fold", "xvr_foldz"]
    assert sum("xvr_fold_fwd" in line.split() for line in body) == 1


def test_copy_keeps_the_buffer_itself():
    text = (CASES / "stability_one_piece.spice").read_text()
    copy, _ = bench.probe_netlist(text)
    assert copy.startswith(text.rstrip())
    assert copy.rstrip().endswith(f".ends {bench.PROBE_CELL}")


def test_every_parallel_piece_is_moved():
    copy, found = probe_of("stability_two_pieces.spice")
    assert names(found) == {"gn": ["x6", "x7"], "gp": ["x9", "x10", "x11"],
                            "xvr_fold": ["x42", "x44"]}
    # continuation line joined to its device
    assert device(copy, "x6")[1:5] == ["xota_nsplit", "gn_fwd", "v2n", "vss"]
    assert "w=8u" in device(copy, "x6")
    assert device(copy, "x7")[1:5] == ["v2n", "gn_fwd", "xota_nsplit", "vss"]
    assert device(copy, "x0")[1:5] == ["vdd"] * 4


def test_schematic_hierarchy_is_flattened_as_extraction_names_it():
    copy, found = probe_of("stability_hierarchy.spice")
    assert names(found) == {"gn": ["xxota_xoutn_cas"], "gp": ["xxota_xoutp_cas"],
                            "xvr_fold": ["xxvr_xshunt"]}
    assert device(copy, "xxvr_xshunt")[1:5] == ["vr", "xvr_fold_fwd", "vss", "vss"]
    assert device(copy, "xxvr_xrzero")[1:3] == ["xvr_fold", "xvr_foldz"]
    assert device(copy, "xxota_xoutn_cas")[1:5] == ["xota_nsplit", "gn_fwd", "v2n", "vss"]
    assert device(copy, "xxota_xoutp_cas")[1:5] == ["xota_psplit", "gp_fwd", "v2p", "vdd"]
    assert device(copy, "xxota_xrefp")[1:3] == ["xota_c", "xota_c"]
    # two instances of one booster keep their inner nets apart
    assert device(copy, "xxlower_xin1")[1] == "xlower_d1"
    assert device(copy, "xxupper_xin1")[1] == "xupper_d1"
    assert device(copy, "xxlower_xin2")[1:4] == ["gn", "v2n", "xlower_tail"]
    assert device(copy, "xxupper_xcomp") == ["xxupper_xcomp", "gp", "vss", "cap_cmim",
                                             "w=18u", "l=18u"]


# ---------------------------------------------------------------------------
# Netlists that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("stability_missing_cascode.spice", "no sg13_hv_nmos with gate gn"),
    ("stability_extra_on_gn.spice", "x8"),
    ("stability_garbled.spice", "3 terminals"),
    ("stability_no_buffer.spice", "no subcircuit buffer"),
])
def test_case_fails(name, reason):
    with pytest.raises(bench.BenchError, match=reason):
        probe_of(name)


def edited(old, new):
    text = (CASES / "stability_one_piece.spice").read_text()
    assert old in text
    return text.replace(old, new, 1)


ENDS = ".ends buffer"


@pytest.mark.parametrize("old, new, reason", [
    (ENDS, "X30 n1 gp n2 vdd sg13_hv_pmos w=1u l=1u\n" + ENDS, "x30"),
    (ENDS, "X30 n1 gn n2 vdd sg13_hv_pmos w=1u l=1u\n" + ENDS, "x30"),
    (ENDS, "X30 v2n ncas xota_nsplit vss sg13_hv_nmos w=1u l=1u\n" + ENDS, "x30"),
    ("X6 xota_nsplit gn v2n vss sg13_hv_nmos", "X6 xota_nsplit gn v2n vss sg13_hv_pmos",
     "no sg13_hv_nmos"),
    ("X6 xota_nsplit gn v2n", "X6 xota_nsplit gn v2nx", "no sg13_hv_nmos"),
    ("X9 v2p gp xota_psplit", "X9 v2p gn xota_psplit", "x9"),
    ("X9 v2p gp xota_psplit", "X9 v2p ncas xota_psplit", "no sg13_hv_pmos"),
    (ENDS, "Cw9 gn_fwd vss 1f\n" + ENDS, "already has a net gn_fwd"),
    (ENDS, "X30 n1 xvr_fold vss vss sg13_hv_nmos w=1u l=1u\n" + ENDS, "x30"),
    (ENDS, "X30 vr ncas vss vss sg13_hv_nmos w=1u l=1u\n" + ENDS, "x30"),
    ("X42 vr xvr_fold vss vss sg13_hv_nmos", "X42 vr xvr_fold vss vss sg13_hv_pmos",
     "no sg13_hv_nmos with gate xvr_fold"),
    (".subckt buffer vcm vr inn out", ".subckt buffer vr vcm inn out", "buffer ports"),
    (ENDS, "X30 gn v2n ota\n" + ENDS, "subcircuit ota of x30 is not in the netlist"),
    (ENDS, "Q1 gn v2n vss npn\n" + ENDS, "not handled"),
    (ENDS, "", "no .ends"),
    ("w=16u l=0.8u ng=2\nX7", "w=16u l= ng=2\nX7", "'l=' .* is not a parameter"),
    ("w=16u l=0.8u ng=2\nX7", "w=16u l=0.8u 2\nX7", "'2' .* is not a parameter"),
    ("Cw1 a gn 0.1f", "Cw1 a", "incomplete"),
    (ENDS, ENDS + "\n.subckt buffer a\n.ends", "defined twice"),
    (ENDS, ENDS + "\n.subckt buffer_probe a\n.ends", "already has a subcircuit buffer_probe"),
    (ENDS, ".param w=1u\n" + ENDS, "not handled"),
    ("* pair and mirror nodes", "+ w=1u", "buffer has parameters"),
])
def test_edited_case_fails(old, new, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.probe_netlist(edited(old, new))


@pytest.mark.parametrize("net", ["a", "xota_c", "gn", "gp"])
def test_missing_probe_net_fails(net):
    text = (CASES / "stability_one_piece.spice").read_text()
    text = re.sub(rf"(?<=\s){net}(?=\s)", f"{net}_other", text)
    with pytest.raises(bench.BenchError, match=f"buffer has no net {net}"):
        bench.probe_netlist(text)


def test_continuation_first_fails():
    text = "+ w=1u\n" + (CASES / "stability_one_piece.spice").read_text()
    with pytest.raises(bench.BenchError, match="continuation"):
        bench.probe_netlist(text)


def test_parameters_of_inner_subcircuit_fail():
    text = (CASES / "stability_hierarchy.spice").read_text()
    text = text.replace("xlower v1n v2n gn vdd vss booster",
                        "xlower v1n v2n gn vdd vss booster m=2")
    with pytest.raises(bench.BenchError, match="parameters of subcircuit booster"):
        bench.probe_netlist(text)


def test_missing_inner_subcircuit_fails():
    text = (CASES / "stability_hierarchy.spice").read_text()
    text = text.replace(".subckt ota ", ".subckt ota_old ").replace(".ends ota", ".ends ota_old")
    with pytest.raises(bench.BenchError, match="subcircuit ota of xota is not in the netlist"):
        bench.probe_netlist(text)


def test_wrong_node_count_of_inner_instance_fails():
    text = (CASES / "stability_hierarchy.spice").read_text()
    text = text.replace("xupper v1p v2p gp vdd vss booster", "xupper v1p v2p gp vdd booster")
    with pytest.raises(bench.BenchError,
                       match="xupper has 4 nodes, subcircuit booster has 5 ports"):
        bench.probe_netlist(text)


# ---------------------------------------------------------------------------
# Deck and environment
# ---------------------------------------------------------------------------

def environment(tmp_path, netlist="stability_one_piece.spice", header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    shutil.copy(CASES / netlist, tmp_path / "cells.spice")
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(run)}


def test_deck_holds_header_netlist_and_template(tmp_path):
    deck = bench.prepare(environment(tmp_path))
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0] and not lines[0].startswith((".", "*"))
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'run' / bench.NETLIST_NAME}"
    template = bench.TEMPLATE.read_text()
    assert text.count(template.strip()) == 1
    copy = (tmp_path / "run" / bench.NETLIST_NAME).read_text()
    assert copy.count(f".subckt {bench.PROBE_CELL}") == 1
    report = (tmp_path / "run" / bench.REPORT_NAME).read_text()
    assert "gn -> gn_fwd: 1 sg13_hv_nmos" in report
    assert "gp -> gp_fwd: 1 sg13_hv_pmos" in report


def test_template_places_the_probe_cell_with_every_port():
    lines = bench.logical_lines(bench.TEMPLATE.read_text())
    placed = [line.split() for _, line in lines if line.split()[-1] == bench.PROBE_CELL]
    assert len(placed) == 1
    nodes = placed[0][1:-1]
    assert len(nodes) == len(bench.BUFFER_PORTS) + 2 * len(bench.PROBES) + len(bench.PLOTTED_NETS)
    # injection sources sit between the booster output and the cascode gate
    assert nodes[len(bench.BUFFER_PORTS):len(bench.BUFFER_PORTS) + 4] == [
        "gn_ret", "gn_fwd", "gp_ret", "gp_fwd"]
    text = bench.TEMPLATE.read_text()
    assert re.search(r"^vz_low\s+j_low\s+gn_ret\b", text, re.MULTILINE)
    assert re.search(r"^vm_low\s+j_low\s+gn_fwd\b", text, re.MULTILINE)
    assert re.search(r"^vz_up\s+j_up\s+gp_ret\b", text, re.MULTILINE)
    assert re.search(r"^vm_up\s+j_up\s+gp_fwd\b", text, re.MULTILINE)
    # the pair's other input is vr, so the servo holds the top plate about vr
    assert re.search(r"^xbuffer\s+vcm\s+vr\s+inn\s+out\b", text, re.MULTILINE)
    assert re.search(r"^xhold\s+xreturn\s+bot\s+out\s+vcm\s+vr\b", text, re.MULTILINE)
    assert re.search(r"^eservo\s+servo\s+vr\s+out\s+levelsrc\b", text, re.MULTILINE)
    assert "set num_threads=1" in text


def test_template_without_probe_cell_fails(tmp_path):
    template = tmp_path / "top.sp"
    template.write_text("* top\nvdd vdd 0 3.3\n.end\n")
    with pytest.raises(bench.BenchError, match="places buffer_probe 0 times"):
        bench.prepare(environment(tmp_path), template)


@pytest.mark.parametrize("change", ["no_header_variable", "no_header_file", "no_netlist_file",
                                    "no_folder", "header_without_vdd", "empty_netlist",
                                    "binary_netlist", "missing_buffer"])
def test_setup_fails(tmp_path, change):
    env = environment(tmp_path)
    if change == "no_header_variable":
        del env["SIGNOFF_HEADER"]
    elif change == "no_header_file":
        env["SIGNOFF_HEADER"] = str(tmp_path / "nothing.spice")
    elif change == "no_netlist_file":
        env["SIGNOFF_NETLIST"] = str(tmp_path / "nothing.spice")
    elif change == "no_folder":
        env["SIGNOFF_DIR"] = str(tmp_path / "nothing")
    elif change == "header_without_vdd":
        (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    elif change == "empty_netlist":
        (tmp_path / "cells.spice").write_text("\n")
    elif change == "binary_netlist":
        (tmp_path / "cells.spice").write_bytes(b"\xff\xfe\x00.subckt")
    elif change == "missing_buffer":
        shutil.copy(CASES / "stability_no_buffer.spice", tmp_path / "cells.spice")
    with pytest.raises(bench.BenchError):
        bench.prepare(env)


# ---------------------------------------------------------------------------
# Run checks
# ---------------------------------------------------------------------------

CLEAN_LOG = ("Note: Starting dynamic gmin stepping\n"
             "Warning: Dynamic gmin stepping failed\n"
             "Note: Starting source stepping\n"
             "Note: Source stepping completed\n")


def test_clean_run_passes(tmp_path):
    make_folder(tmp_path)
    bench.check_run(tmp_path, 0, CLEAN_LOG)


@pytest.mark.parametrize("status, log, reason", [
    (1, CLEAN_LOG, "exited with 1"),
    (0, CLEAN_LOG + "Note: Transient op started\n", "transient"),
    (0, CLEAN_LOG + "Error: no such vector v(xota.c)\n", "no such vector"),
    (0, CLEAN_LOG + "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n", "aborted"),
])
def test_bad_run_fails(tmp_path, status, log, reason):
    make_folder(tmp_path)
    with pytest.raises(bench.BenchError, match=reason):
        bench.check_run(tmp_path, status, log)


@pytest.mark.parametrize("name", ["loop_hold_0_v.txt", "loop_upper_2_i.txt"])
def test_missing_or_empty_output_fails(tmp_path, name):
    make_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(bench.BenchError, match=name):
        bench.check_run(tmp_path, 0, CLEAN_LOG)
    (tmp_path / name).write_text("")
    with pytest.raises(bench.BenchError, match=name):
        bench.check_run(tmp_path, 0, CLEAN_LOG)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    env = environment(tmp_path)

    def fake_run(folder, deck):
        assert deck.is_file()
        make_folder(folder)
        return 0, CLEAN_LOG

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    assert bench.main(env) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"phase_margin_deg", "booster_margin_deg", "crossover_min_mhz",
                            "crossover_max_mhz", "mirror_lag_deg", "cross_lag_deg",
                            "booster_ugf_min_mhz", "follower_margin_deg",
                            "follower_crossover_mhz"}
    crossover = float(printed["crossover_max_mhz"])
    assert float(printed["mirror_lag_deg"]) == pytest.approx(
        math.degrees(math.atan(crossover / 80)), abs=0.1)
    assert 60 < float(printed["phase_margin_deg"]) < 90


@pytest.mark.parametrize("netlist", ["stability_extra_on_gn.spice", "stability_garbled.spice"])
def test_main_fails_without_figures(tmp_path, monkeypatch, capsys, netlist):
    env = environment(tmp_path, netlist)
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, deck: pytest.fail("ran ngspice"))
    assert bench.main(env) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("stability_bench: ")


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    env = environment(tmp_path)

    def fake_run(folder, deck):
        make_folder(folder)
        return 0, CLEAN_LOG + "Warning: Transient op started\n"

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    assert bench.main(env) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# ngspice run of the probe netlist on stand-in devices
# ---------------------------------------------------------------------------

# Each stand-in draws 1 mA per volt into its gate, so the source on a gate
# net counts the pieces whose gate lies on it.
STAND_INS = """
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 pd=0 as=0 ps=0
rbulk    g b 1k
rchannel d s 1meg
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 ad=0 pd=0 as=0 ps=0
rbulk    g b 1k
rchannel d s 1meg
.ends
.subckt cap_cmim top bottom w=1u l=1u
c1 top bottom 1p
.ends
.subckt rppd a b bulk w=1u l=1u b=0
r1 a b 1k
.ends
"""


def stand_in_deck(netlist, extra=""):
    outputs = " ".join(path.stem for path in bench.output_files(netlist.parent))
    return f"""stand-in run of the probe netlist
.include {netlist}
{STAND_INS}
.option rshunt=1e9
xdut vcm vr inn out 0 iref t4 t3 t2 t1 t0 vdd 0 gn gn_fwd gp gp_fwd fold fold_fwd a c {bench.PROBE_CELL}
vgn  gn     0 1
vgnf gn_fwd 0 1
vgp  gp     0 1
vgpf gp_fwd 0 1
vfd  fold   0 1
vfdf fold_fwd 0 1
vdd  vdd    0 0
r0 vcm 0 1k
r1 vr 0 1k
r2 inn 0 1k
r3 out 0 1k
r4 iref 0 1k
r5 t4 0 1k
r6 t3 0 1k
r7 t2 0 1k
r8 t1 0 1k
r9 t0 0 1k
r10 a 0 1k
r11 c 0 1k
.control
set num_threads=1
op
print i(vgn) i(vgnf) i(vgp) i(vgpf) i(vfd) i(vfdf)
foreach name {outputs}
  wrdata {{$name}}.txt v(gn)
end
{extra}
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_sees_gates_on_the_forward_nets(tmp_path):
    copy, _ = probe_of("stability_two_pieces.spice")
    netlist = tmp_path / bench.NETLIST_NAME
    netlist.write_text(copy)
    deck = tmp_path / "stand_in.sp"
    deck.write_text(stand_in_deck(netlist))

    status, log = bench.run_ngspice(tmp_path, deck)
    bench.check_run(tmp_path, status, log)
    currents = {name: float(value) for name, value in
                re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", log, re.MULTILINE)}
    # two NMOS pieces and three PMOS pieces, and nothing else gated by gn or gp;
    # two shunt pieces on the follower's forward net
    assert currents["vgnf"] == pytest.approx(-2e-3, rel=1e-3)
    assert currents["vgpf"] == pytest.approx(-3e-3, rel=1e-3)
    assert currents["vfdf"] == pytest.approx(-2e-3, rel=1e-3)
    assert abs(currents["vgn"]) < 1e-5
    assert abs(currents["vgp"]) < 1e-5
    assert abs(currents["vfd"]) < 1e-5

    deck.write_text(stand_in_deck(netlist, "wrdata late.txt v(nothing)"))
    status, log = bench.run_ngspice(tmp_path, deck)
    with pytest.raises(bench.BenchError):
        bench.check_run(tmp_path, status, log)
