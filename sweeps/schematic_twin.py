"""Write build/schematic/refbuf_schematic.toml, the schematic twin of signoff/refbuf.toml.

The twin swaps every drawn block back to its netlist: the OTA's three blocks
become schematic leaves in place of the drawn core, the kicker and the level
block lose their layouts, and the sequencer's kit cells lose their extracted
parasitics. Its decks are copies of benches/ that include the OTA netlist,
and the power-up deck starts the flops through the kit's names of their
latch nodes.
signoff maps a probe such as v(xota.xstage1.tail) onto the extracted core, but
not one through the macro's own level (xrefbuf.xota...), so those decks name
the extracted net and the twin turns it back into the hierarchical one.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "schematic"
BLOCKS = ("bias", "stage1", "stage2")
EXTRACTED_NAMES = {"xrefbuf.xota.xbias_": "xrefbuf.xota.xbias."}
CELL = re.compile(r'\[\[cell\]\]\nname = "([^"]+)"\n(?:[a-z]+ = .*\n)*\n')


def twin_deck(text):
    for extracted, hierarchical in EXTRACTED_NAMES.items():
        text = text.replace(extracted, hierarchical)
    text = text.replace("/build/flow/refbuf_seq_start.spice", "/build/flow/refbuf_seq_start_kit.spice")
    title, rest = text.split("\n", 1)
    return f'{title}\n.include "$ROOT/ip/refbuf_ota.spice"\n{rest}'


def schematic_cell(match):
    name, entry = match.group(1), match.group(0)
    if name == "refbuf_ota":
        return "".join(f'[[cell]]\nname = "refbuf_{block}"\nschematic = "ip/refbuf_{block}.spice"\n\n'
                       for block in BLOCKS)
    if re.search(r'^parasitics = ', entry, re.MULTILINE) and not re.search(r'^schematic = ', entry, re.MULTILINE):
        return ""
    return re.sub(r'^layout = .*\n', "", entry, flags=re.MULTILINE)


def twin_config(text):
    names = CELL.findall(text)
    if "refbuf_ota" not in names:
        raise SystemExit("schematic_twin: signoff/refbuf.toml lists no drawn refbuf_ota")
    text = CELL.sub(schematic_cell, text)
    if re.search(r'^(layout|parasitics) = ', text, re.MULTILINE):
        raise SystemExit("schematic_twin: a drawn cell of signoff/refbuf.toml was not swapped back")
    text = text.replace('deck = "benches/', 'deck = "build/schematic/benches/')
    # faults stay with the real configuration
    text = text[:text.index("# FAULTS")]
    return 'name = "refbuf_schematic"\n' + text


def main():
    (OUT / "benches").mkdir(parents=True, exist_ok=True)
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        (OUT / "benches" / deck.name).write_text(twin_deck(deck.read_text()))
    config = twin_config((ROOT / "signoff" / "refbuf.toml").read_text())
    (OUT / "refbuf_schematic.toml").write_text(config)


if __name__ == "__main__":
    main()
