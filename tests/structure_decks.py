import sys
import tempfile
from dataclasses import replace
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
RECORD = CASES / "body_record.toml"
DECKS = CASES / "structure_decks.txt"
NAME = "tests/cases/body_record.toml"    # in place of the record's path in the decks' titles
LIBRARY = "LIB"
MARK = "#### "


def variant(structure):
    """The body record's text with its structure set to `structure`; the structures before body keep the P bulks
    on vpos."""
    text = RECORD.read_text()
    if structure != "body":
        text = text.replace('name = "body"', f'name = "{structure}"').replace('p_well = "vnw"', 'p_well = "vpos"')
    return text


def decks():
    """{title: text} of the netlists and decks that altogm writes for the letter, regulated and body records."""
    from altogm import attempt, letter_laws, netlists, prediction
    from altogm import record as records

    found = {}
    with tempfile.TemporaryDirectory() as folder:
        for structure in ("letter", "regulated", "body"):
            path = Path(folder) / f"{structure}.toml"
            path.write_text(variant(structure))
            loaded = records.load(path)
            bias = attempt.bias_of(loaded)
            record = replace(loaded, path=NAME)
            found[f"{structure} netlist"] = netlists.render_transconductor(record, NAME)
            found[f"{structure} attempt ff 1.8 V"] = attempt.bench_deck(record, bias, "ff", 1.8, LIBRARY)
            found[f"{structure} prediction ss"] = prediction.bench_deck(record, "ss", LIBRARY,
                                                                        structure=bias.structure)
            found[f"{structure} laws"] = letter_laws.sweep_deck(record, LIBRARY, bias.structure)
    return found


def held():
    """{title: text} as written to structure_decks.txt."""
    found = {}
    title = None
    for line in DECKS.read_text().splitlines(keepends=True):
        if line.startswith(MARK):
            title = line[len(MARK):].strip()
            found[title] = ""
        elif title is not None:
            found[title] += line
    return found


def main(commit):
    parts = [f"# written by `python tests/structure_decks.py {commit}` at {commit}; the tests hold altogm's "
             "decks for these records to it\n"]
    for title, text in decks().items():
        parts.append(f"{MARK}{title}\n{text}")
    DECKS.write_text("".join(parts))


if __name__ == "__main__":
    main(sys.argv[1])
