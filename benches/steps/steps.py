"""Writes the step-error deck of the drawn array: one extracted array per code, each charged to
0.6 V from its own constant current, so the charge of every code comes from one run."""

import sys

codes = [0, 1023]
for bit in range(1, 10):
    codes += [2**bit, 2**bit - 1]


def current(code):
    return 20e-9 + 0.8e-6 * code / 1023


lines = [
    "simtherm cap_array: major code steps (written by benches/steps/steps.py)",
    "vsupply vdd 0 {vdd}",
    "vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)",
    "von on 0 {vdd}",
]

# one array per code, its ramp current limited near 1.2 V
for code in codes:
    bits = " ".join("on" if code >> index & 1 else "0" for index in range(10))
    lines.append(f"x{code} vdd 0 rr{code} r{code} rst {bits} cap_array")
    lines.append(f"vrr{code} rr{code} 0 0")
    lines.append(f"b{code} vdd r{code} i = {current(code):.6e}*0.5*(1 - tanh((v(r{code}) - 1.2)/0.05))")

# Tight tolerances: a step error of 0.1 LSB is 0.01% of the full-scale charge.
lines += [
    ".control",
    "set num_threads=1",
    "option reltol=1e-5 abstol=1e-15 chgtol=1e-17",
    "save v(rst) " + " ".join(f"v(r{code})" for code in codes),
    "tran 1n 24u 0 5n",
    "meas tran release when v(rst)=0.9 fall=1",
]
for code in codes:
    lines.append(f"let t{code} = 0")
    lines.append(f"meas tran t{code} when v(r{code})=0.6 rise=1")
    lines.append(f"if t{code} <= release")
    lines.append(f"  echo Error: code {code} never reached 0.6 V")
    lines.append("  quit 1")
    lines.append("end")
    lines.append(f"let q{code} = {current(code):.6e}*(t{code} - release)")
lines.append("let lsb = (q1023 - q0)/1023")
for bit in range(1, 10):
    lines.append(f"let step{2**bit} = (q{2**bit} - q{2**bit - 1})/lsb - 1")
lines.append("let p_lsb = q0/lsb")
lines.append("let c_lsb_ff = lsb/0.6*1e15")
lines.append("print p_lsb c_lsb_ff")

# every step under one name, so that each is judged; the code goes alongside
for bit in range(1, 10):
    lines.append(f"let step_lsb = step{2**bit}")
    lines.append(f"echo code {2**bit}")
    lines.append("print step_lsb")
lines += [".endc", ".end"]

with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(lines) + "\n")
