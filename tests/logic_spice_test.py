#!/usr/bin/env python3
"""Tests of scripts/logic_spice.py on a five-cell netlist against the kit's own cell lines."""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "logic_spice.py")
CASE = os.path.join(ROOT, "tests", "cases", "logic_spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
LIBERTY = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

with open(os.path.join(CASE, "tiny.v"), encoding="utf-8") as handle:
    TINY = handle.read()
with open(os.path.join(CASE, "tiny.spice"), encoding="utf-8") as handle:
    EXPECTED = handle.read()
with open(os.path.join(CASE, "bus.v"), encoding="utf-8") as handle:
    BUS = handle.read()
with open(os.path.join(CASE, "bus.spice"), encoding="utf-8") as handle:
    BUS_EXPECTED = handle.read()


def run(verilog_text, extra=(), kit=KIT_SPICE, verilog_path=None):
    with tempfile.TemporaryDirectory() as folder:
        if verilog_path is None:
            verilog_path = os.path.join(folder, "netlist.v")
            with open(verilog_path, "w", encoding="utf-8") as handle:
                handle.write(verilog_text)
        output = os.path.join(folder, "netlist.spice")
        result = subprocess.run(
            [sys.executable, SCRIPT, verilog_path, "--kit", kit, "--liberty", LIBERTY, "--output", output, *extra],
            capture_output=True,
            text=True,
        )
        text = None
        if os.path.exists(output):
            with open(output, encoding="utf-8") as handle:
                text = handle.read()
        return result.returncode, text, result.stderr


def known_answer():
    code, text, error = run(TINY, ["--ports", "clk reset_n d q y"])
    body = "".join(text.splitlines(keepends=True)[1:]) if text else ""
    return code == 0 and body == EXPECTED, error or "output differs from tiny.spice"


def kit_pin_order():
    # dfrtp_1 is listed in the netlist as CLK D Q RESET_B; the kit puts Q last
    code, text, _ = run(TINY)
    line = next((l for l in (text or "").splitlines() if l.startswith("Xstate_reg_0 ")), "")
    return line.split()[1:9] == ["clk", "tap_1", "reset_n", "vssd", "vssd", "vccd", "vccd", "state_0"], line


def must_fail(verilog_text, extra=(), **keywords):
    code, text, error = run(verilog_text, extra, **keywords)
    return code != 0 and text is None, error.strip() or f"exit {code}"


def wrong_port_order():
    return must_fail(TINY, ["--ports", "reset_n clk d q y"])


def split_bus_ports():
    # one port a bit, named by bus and bit as the Makefile's port list gives them
    code, text, error = run(BUS, ["--ports", "trim_0 trim_1 code_0 code_1"])
    body = "".join(text.splitlines(keepends=True)[1:]) if text else ""
    return code == 0 and body == BUS_EXPECTED, error or "output differs from bus.spice"


def split_bus_bits_swapped():
    return must_fail(BUS, ["--ports", "trim_1 trim_0 code_0 code_1"])


def missing_verilog():
    return must_fail("", verilog_path="/nonexistent/netlist.v")


def missing_kit():
    return must_fail(TINY, kit="/nonexistent/kit.spice")


def garbled_kit():
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
        handle.write("* no cells here\n")
        path = handle.name
    try:
        return must_fail(TINY, kit=path)
    finally:
        os.unlink(path)


def truncated():
    return must_fail(TINY[: TINY.index("sky130_fd_sc_hd__buf_2")])


def unknown_cell():
    return must_fail(TINY.replace("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_7"))


def unknown_pin():
    return must_fail(TINY.replace(".B(low)", ".C(low)"))


def open_input():
    return must_fail(TINY.replace("    .B(low),\n", ""))


def constant_pin():
    return must_fail(TINY.replace(".B(low)", ".B(1'h0)"))


def leftover_assign():
    return must_fail(TINY.replace("endmodule", "  assign y = d;\nendmodule"))


def twice_connected():
    return must_fail(TINY.replace(".B(low),", ".B(low),\n    .B(d),"))


def name_collision():
    return must_fail(TINY.replace("wire low;", "wire low;\n  wire \\low. ;").replace(".LO(low)", ".LO(\\low. )"))


TESTS = [
    known_answer,
    kit_pin_order,
    wrong_port_order,
    split_bus_ports,
    split_bus_bits_swapped,
    missing_verilog,
    missing_kit,
    garbled_kit,
    truncated,
    unknown_cell,
    unknown_pin,
    open_input,
    constant_pin,
    leftover_assign,
    twice_connected,
    name_collision,
]


def main():
    passed = failed = 0
    for test in TESTS:
        try:
            ok, detail = test()
        except Exception as error:  # a test that cannot run fails
            ok, detail = False, repr(error)
        if ok:
            passed += 1
            print(f"PASS {test.__name__}")
        else:
            failed += 1
            print(f"FAIL {test.__name__}: {detail}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
