"""Comparator offset at every trim code, on the comparator bench's circuit (a record, not run in CI)."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tyrlux import conversion, model  # noqa: E402

CODES = range(-31, 32)

# one bisection of the trip point a code, +-64 mV to about 0.06 mV
CONTROL = """.control
set num_threads=1
option noinit
save xdut.rp xdut.rn
let code = 0
let vnow = 0
let lo = 0
let hi = 0
let mid = 0
let decide = 0
let offset = 0
let bit = 0
let mag = 0
let code = {first}
while code < {stop}
  let mag = abs(code)
{bits}
  let lo = -0.064
  let hi = 0.064
  repeat 11
    let mid = (lo + hi)/2
    alter vdiff dc = $&mid
    tran 20p 4.5n
    let decide = v(xdut.rn)[length(v(xdut.rn))-1] - v(xdut.rp)[length(v(xdut.rp))-1]
    destroy all
    if decide > 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let offset = 1000*(lo + hi)/2
  echo "offset_code_$&code = $&offset"
  let code = code + 1
end
.endc
.end
"""


def bit_lines():
    lines = []
    for bit in range(4, -1, -1):
        weight = 2 ** bit
        lines.append(f"  let bit = floor(mag/{weight}) - 2*floor(mag/{2 * weight})")
        lines.append("  let vnow = bit*(code gt 0)")
        lines.append(f"  alter vkp{bit} dc = $&vnow")
        lines.append("  let vnow = bit*(code lt 0)")
        lines.append(f"  alter vkn{bit} dc = $&vnow")
    return "\n".join(lines)


def main():
    try:
        header, netlist, work = conversion.signoff_environment()
        title, body = conversion.TRIM_DECK.read_text().split("\n", 1)
        circuit = body[:body.index("\n.control\n") + 1]
        text = f"{title}, every trim code\n.include {header}\n.include {netlist}\n{circuit}" + \
            CONTROL.format(first=CODES[0], stop=CODES[-1] + 1, bits=bit_lines())
        deck = model.block_deck(work / "transfer", None, header, netlist, text)
        names = [f"offset_code_{code}" for code in CODES]
        values = model.run_block(deck, names)
    except (conversion.ConversionError, model.ModelError, OSError, ValueError) as error:
        print(f"trim_transfer: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        print(f"offset_code_{code} = {values[f'offset_code_{code}']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
