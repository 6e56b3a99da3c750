import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from netlists import require_extracted_deck  # noqa: E402

# the powered filter draws several uA; a dead bias loop draws nA
ALIVE_UA = 1.0
HELD_FRACTION = 0.1

parser = argparse.ArgumentParser(allow_abbrev=False)
parser.add_argument("--held-off", action="store_true", help="the deck holds the bias off with en before start-up")
parser.add_argument("--extracted-core", action="store_true", help="refuse a run on the schematic gyrator")
arguments = parser.parse_args()

text = spice.run_log(os.environ)
spice.check_log(text)
if arguments.extracted_core:
    require_extracted_deck(os.environ)

# the ratio means nothing if the operating point itself found the unpowered state
idle = spice.printed_value(text, "idle_ua")
if idle < ALIVE_UA:
    sys.exit(f"startup_post: operating-state supply current {idle:g} uA, the bias loop is off at the operating point")

# both decks print the start-up current left in the core, and a run without it is refused
spice.printed_value(text, "kick_residual_pct")

# the enable deck must hold the bias off before en rises, or it shows nothing about the kick
if arguments.held_off:
    held = spice.printed_value(text, "held_ua")
    if held > HELD_FRACTION * idle:
        sys.exit(f"startup_post: {held:g} uA before en rose, against {idle:g} uA enabled; the bias was not held off")
