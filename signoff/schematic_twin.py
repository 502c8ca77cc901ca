"""Write build/schematic/refbuf_schematic.toml, the schematic twin of signoff/refbuf.toml.

The twin lists the OTA's three blocks as schematic leaves instead of the drawn
core, so every bench runs on the same circuit before extraction. Its decks are
copies of benches/ that include the OTA netlist. signoff maps a probe such as
v(xota.xstage1.tail) onto the extracted core, but not one through the macro's
own level (xrefbuf.xota...), so those decks name the extracted net and the twin
turns it back into the hierarchical one.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "schematic"
BLOCKS = ("bias", "stage1", "stage2")
EXTRACTED_NAMES = {"xrefbuf.xota.xbias_": "xrefbuf.xota.xbias."}


def twin_deck(text):
    for extracted, hierarchical in EXTRACTED_NAMES.items():
        text = text.replace(extracted, hierarchical)
    title, rest = text.split("\n", 1)
    return f'{title}\n.include "$ROOT/ip/refbuf_ota.spice"\n{rest}'


def twin_config(text):
    drawn = re.search(r'\[\[cell\]\]\nname = "refbuf_ota"\n(?:[a-z]+ = .*\n)+\n', text)
    if not drawn:
        raise SystemExit("schematic_twin: signoff/refbuf.toml lists no drawn refbuf_ota")
    leaves = "".join(f'[[cell]]\nname = "refbuf_{block}"\nschematic = "ip/refbuf_{block}.spice"\n\n' for block in BLOCKS)
    text = text[:drawn.start()] + leaves + text[drawn.end():]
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
