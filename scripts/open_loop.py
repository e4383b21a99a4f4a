#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# open_loop.py  Writes easmix_open, the top level with TG broken
# ----------------------------------------------------------------------------
"""Copy the easmix subcircuit with a loop opened on new ports.

The loop and noise benches open the common-mode loop at the tail gate, and
the buffer bench opens the TGP driver's own loop at its feedback gate. They
use these copies so that they wire the blocks and wire loads exactly as the
top level does.

With --buffer the bias block is copied too, as easmix_bias_buffer, with the
driver's feedback gate on port TGPF and the wake delay node on port WDLY, so
that a bench can hold WAKE high by holding the delay node low. The error
amplifier's PBIAS pin moves to port PBIASE beside PBIAS, so that the bench
can also measure the driver with the common-mode loop off.

With --iq the same is done to the quadrature pair easmix_iq. Its copy
easmix_iq_open breaks each channel's amplifier output on its own ports,
TGAI TGI for I and TGAQ TGQ for Q, and with --buffer its bias block
easmix_bias_iq becomes easmix_bias_iq_buffer and both amplifiers take
PBIASE.
"""

import re
import sys


def open_loop(text):
    text = break_output(text, "xerramp", "TG", "TGA")
    return rename_subckt(text, "easmix", "easmix_open", "TGA TG")


def open_pair(text):
    for instance, net, driver in (("xerrampi", "TGI", "TGAI"), ("xerrampq", "TGQ", "TGAQ")):
        text = break_output(text, instance, net, driver)
    return rename_subckt(text, "easmix_iq", "easmix_iq_open", "TGAI TGI TGAQ TGQ")


def break_output(text, instance, net, driver):
    amplifier = re.search(rf"^({instance}\s.*?)\b{net}(\s+easmix_erramp\s*)$", text, re.MULTILINE)
    if amplifier is None:
        raise ValueError(f"no {instance} line ending in {net} easmix_erramp")
    if re.search(rf"\b{driver}\b", text):
        raise ValueError(f"net {driver} exists already")
    return text[:amplifier.start()] + amplifier.group(1) + driver + amplifier.group(2) + text[amplifier.end():]


def rename_subckt(text, old, new, ports):
    header = re.search(rf"^\.subckt\s+{old}\s+(.*(?:\n\+.*)*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise ValueError(f"no .subckt {old} line")
    text = text.replace(header.group(0), f".subckt {new} {header.group(1).rstrip()} {ports}", 1)
    text, count = re.subn(rf"^\.ends\s+{old}\s*$", f".ends {new}", text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"no single .ends {old} line")
    return text


def open_buffer(top, bias, top_name="easmix", bias_name="easmix_bias"):
    feedback = re.search(r"^(xafb\s+\S+\s+)TGP(\s)", bias, re.MULTILINE)
    if feedback is None:
        raise ValueError("no xafb line with its gate on TGP")
    if re.search(r"\bTGPF\b", bias + top):
        raise ValueError("net TGPF exists already")
    if not re.search(r"^xrw3\s+\S+\s+wdly\s", bias, re.MULTILINE):
        raise ValueError("no wake delay node wdly")
    bias = bias[:feedback.start()] + feedback.group(1) + "TGPF" + feedback.group(2) + bias[feedback.end():]
    bias = rename_subckt(bias, bias_name, f"{bias_name}_buffer", "TGPF WDLY")

    instance = re.search(rf"^(xbias\s.*?)(\s+){bias_name}\s*$", top, re.MULTILINE)
    if instance is None:
        raise ValueError(f"no xbias line ending in {bias_name}")
    top = (top[:instance.start()] + instance.group(1) + " TGPF WDLY" + instance.group(2)
           + f"{bias_name}_buffer" + top[instance.end():])
    top, count = re.subn(r"^(xerramp\w*\s+VDD\s+VSS\s+\S+\s+\S+\s+)PBIAS(\s)", r"\1PBIASE\2", top,
                         flags=re.MULTILINE)
    if count == 0:
        raise ValueError("no xerramp line with PBIAS as its fifth pin")
    top = rename_subckt(top, top_name, f"{top_name}_buffer", "TGPF TGP WDLY PBIAS PBIASE")
    return bias + "\n" + top


def main(argv):
    flags = [word for word in argv[1:] if word.startswith("--")]
    files = [word for word in argv[1:] if not word.startswith("--")]
    buffer, pair = "--buffer" in flags, "--iq" in flags
    if set(flags) - {"--buffer", "--iq"} or len(files) != (3 if buffer else 2):
        print("usage: open_loop.py easmix.spice easmix_open.spice\n"
              "       open_loop.py --buffer easmix.spice easmix_bias.spice easmix_buffer.spice\n"
              "       open_loop.py --iq easmix_iq.spice easmix_iq_open.spice\n"
              "       open_loop.py --iq --buffer easmix_iq.spice easmix_bias_iq.spice easmix_iq_buffer.spice",
              file=sys.stderr)
        return 2
    sources = files[:-1]
    texts = []
    for source in sources:
        with open(source) as handle:
            texts.append(handle.read())
    try:
        if buffer and pair:
            opened = open_buffer(*texts, top_name="easmix_iq", bias_name="easmix_bias_iq")
        elif buffer:
            opened = open_buffer(*texts)
        elif pair:
            opened = open_pair(*texts)
        else:
            opened = open_loop(*texts)
    except ValueError as error:
        print(f"open_loop.py: {' '.join(sources)}: {error}", file=sys.stderr)
        return 1
    with open(files[-1], "w") as handle:
        handle.write(f"* Generated by scripts/open_loop.py from {' and '.join(sources)}; do not edit.\n")
        handle.write(opened)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
