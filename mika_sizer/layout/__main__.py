# Layout command line

import argparse
import sys

from . import LayoutError, check_dir, draw


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mika_sizer.layout",
                                     description="Draw and check the layouts of ota and cmfb in a design folder.")
    parser.add_argument("words", nargs="+", metavar="[draw|check|build] DESIGN_DIR")
    words = parser.parse_args(argv).words
    if len(words) == 1:
        action, folder = "build", words[0]
    elif len(words) == 2 and words[0] in ("draw", "check", "build"):
        action, folder = words
    else:
        parser.error("give DESIGN_DIR, or draw, check or build and DESIGN_DIR")

    # Draw
    if action in ("draw", "build"):
        print(f"layout: drawing {folder}/design.json", flush=True)
        try:
            gds, output = draw(folder)
        except LayoutError as error:
            if error.output:
                print(error.output, file=sys.stderr)
            print(f"layout: error: {error}", file=sys.stderr)
            return 1
        print(output, flush=True)

    # Check
    if action in ("check", "build"):
        print(f"layout: checking the layouts in {folder}/layout", flush=True)
        failures, text = check_dir(folder)
        print(text, end="", flush=True)
        if failures:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
