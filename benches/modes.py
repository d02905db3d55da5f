"""Differential and common-mode S-parameters of the lna, the sign stage, the rtps and the buffer,
each block alone between four single-ended 50 ohm ports, and their cascade against the channel.

signoff runs this as a command bench in $SIGNOFF_DIR. Each block gets an ngspice run of its own,
because .sp takes four ports here and never returns with ten.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import warm  # noqa: E402
from gadwall import MeasurementError  # noqa: E402
from gadwall.modes import block_modes, cascade_modes  # noqa: E402
from gadwall.spdata import read_wrdata  # noqa: E402

RTPS_CODES = (0, 16, 31)

SUPPLIES = """.include models/hybrid.spice
.include circuit/rtps.spice
vdd vdd 0 dc {vdd}
vdd_drv vdd_drv 0 dc {vdd_drv}
iref 0 iref dc 100u
xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail_sign bias
vsign sign_source 0 dc 0
rsign sign_source sign 1k
xdrv sign vdd vdd_drv 0 itail_sign qb_p qb_n signdrv
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 0 portnum 2 z0 50
v3 out_p 0 dc 0 ac 0 portnum 3 z0 50
v4 out_n 0 dc 0 ac 0 portnum 4 z0 50
"""

CODE_PINS = "\n".join(f"vc{bit} src{bit} 0 dc 0\nrc{bit} src{bit} code{bit} 1k" for bit in range(5))

BLOCKS = {
    "lna": "xdut in_p in_n out_p out_n vb_lna vcas vdd 0 lna",
    "sign": "xdut in_p in_n out_p out_n vb_sign qb_p qb_n vdd 0 sign",
    "rtps": "xdut in_p in_n out_p out_n code0 code1 code2 code3 code4 vdd vdd_drv 0 rtps\n" + CODE_PINS,
    "buffer": "xdut in_p in_n out_p out_n vb_buf vcas vdd 0 buffer",
}

CONTROL = """.control
optran 1 1 1 0 1u 0
{steps}
.endc
.end
"""

SWEEP = """op
sp lin 29 57e9 64e9
wrdata {name}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
destroy all"""


def block_deck(block, includes):
    if block == "rtps":
        lines = ["op", "let supply = v(vdd_drv)", "set high = $&supply"]
        for code in RTPS_CODES:
            for bit in range(5):
                lines.append(f"let level = {(code >> bit) & 1} * $high")
                lines.append(f"alter vc{bit} dc = $&level")
            lines.append(SWEEP.format(name=f"rtps_{code}"))
        steps = "\n".join(lines)
    else:
        steps = SWEEP.format(name=block)
    return (f"{block} alone in both modes\n{includes}{SUPPLIES}{BLOCKS[block]}\n"
            + CONTROL.format(steps=steps))


def main():
    try:
        folder = warm.run_folder()
        includes = warm.signoff_includes()
        for block in BLOCKS:
            warm.run(folder, f"modes_{block}", block_deck(block, includes))
        networks = {block: read_wrdata(folder / f"{block}.txt") for block in BLOCKS if block != "rtps"}
        for code in RTPS_CODES:
            networks[f"rtps_{code}"] = read_wrdata(folder / f"rtps_{code}.txt")
        lines = [f"{name}_{figure} = {value:.6g}"
                 for name, network in networks.items() for figure, value in block_modes(network).items()]
        for code in RTPS_CODES:
            chain = [networks["lna"], networks["sign"], networks[f"rtps_{code}"], networks["buffer"]]
            lines += [f"chain_{code}_{figure} = {value:.6g}"
                      for figure, value in block_modes(cascade_modes(chain)).items()]
    except (MeasurementError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
