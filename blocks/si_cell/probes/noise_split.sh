#!/bin/sh
# Probe of the held noise's sources (docs/si_cell/design-notes.md, section 13). It runs the noise analysis of
# `hoard-bias size si-cell --compare` (hoard_bias/size.py op_deck: the sampling cell, i_in = 0, gm of M1 times
# the rms noise of V(G) from 1 kHz to 100 GHz) on the schematic netlist at typ, in four forms:
#   design     as the cell is
#   vbp        the bias line vbp tied to vdd by an ideal 1 uF (its noise no longer reaches J)
#   vbp_ib     and the ibias node tied to ground by 1 uF (the NMOS mirror's gate line)
#   all        and vbpc, A1's output ncg and the cascode gate line vcn tied too
# and prints each form's held noise at -40, 27 and 85 C (nA rms), and at 27 C the operating-point noise data of
# the devices the estimate counts (PSP's gm, white drain noise sid and flicker knee fknee), from which
# gamma = sid / (4 k T gm). The ties are probe elements only (ideal, not buildable at 1 uF).
# Run from the repository root: sh blocks/si_cell/probes/noise_split.sh (decks and logs in build/probes/noise).
set -eu
out=build/probes/noise
mkdir -p $out
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/
export PDK=ihp-sg13g2
python3 - "$out" <<'EOT'
import re, subprocess, sys
from pathlib import Path
from hoard_bias import size
out = Path(sys.argv[1])
net = Path("blocks/si_cell/si_cell.spice").read_text()
deck = (size.op_deck("typ", Path("si_cell.spice")).replace("IBIAS", "5e-06").replace("-RANGE", "-1e-05")
        .replace("RANGE", "1e-05").replace(".include si_cell.spice", net))
ties = {"design": "", "vbp": "ctie1 xa.vbp vdda 1u\n", "vbp_ib": "ctie1 xa.vbp vdda 1u\nctie2 iba 0 1u\n",
        "all": "ctie1 xa.vbp vdda 1u\nctie2 iba 0 1u\nctie3 xa.vbpc vdda 1u\nctie4 xa.ncg 0 1u\nctie5 xa.vcn 0 1u\n"}
devs = ("xm1", "xmp1", "xmpb", "xmb1", "xmb0", "xmp2", "xm2")
show = "".join(f"  print @n.xa.{d}.nsg13_lv_{'pmos' if 'xmp' in d else 'nmos'}[{q}]\n"
               for d in devs for q in ("gm", "sid", "fknee"))
for name, tie in ties.items():
    d = deck.replace("eh xh.g 0 xa.g 0 1\n", "eh xh.g 0 xa.g 0 1\n" + tie)
    if name == "design":
        d = d.replace("  noise v(xa.g)", "  if $t = 27\n" + show + "  end\n  noise v(xa.g)")
    folder = out / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((out / ".spiceinit").read_text())
    (folder / "op.txt").unlink(missing_ok=True)
    (folder / "noise.sp").write_text(d)
    r = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "noise.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not (folder / "op.txt").is_file():
        sys.exit(f"noise_split: {name}: ngspice failed, see {folder}/noise.log")
    nz = [ln.split() for ln in (folder / "op.txt").read_text().splitlines() if ln.startswith("nz ")]
    if len(nz) != 3:
        sys.exit(f"noise_split: {name}: {len(nz)} noise lines, expected 3")
    print(name, " ".join(f"{f[2]}C={f[5].split('=')[1]}" for f in nz), "nA rms")
    if name == "design":
        for ln in r.stdout.splitlines():
            if re.match(r"@n\.xa\.", ln):
                print("  ", ln.strip())
EOT
