"""python -m frill.qa DECK --profile NAME [--rules FILE] ... --report DIR

Exit status 0 with no finding, 1 with findings, 2 when the deck cannot run."""

import argparse
import os
import shlex
import sys

from frill import rules
from frill.qa import QAError, inputs, pairing, report, restoration, template

DECKS = {"template": template, "pairing": pairing, "restoration": restoration}


def parser():
    main = argparse.ArgumentParser(prog="python -m frill.qa", description="QA decks for dual-rail libraries")
    decks = main.add_subparsers(dest="deck", required=True)
    deck = decks.add_parser("template", help="cell template conformance")
    deck.add_argument("--profile", required=True)
    deck.add_argument("--rules", default=str(rules.DEFAULT))
    deck.add_argument("--gds", nargs="+", required=True)
    deck.add_argument("--lef", nargs="+", default=[])
    deck.add_argument("--report", required=True)
    deck = decks.add_parser("pairing", help="dual-rail pin pairs and their loads")
    deck.add_argument("--profile", required=True)
    deck.add_argument("--rules", default=str(rules.DEFAULT))
    deck.add_argument("--lef", nargs="+", required=True)
    deck.add_argument("--netlist", nargs="+", required=True)
    deck.add_argument("--gds", nargs="+", default=[])
    deck.add_argument("--measured", help="pin loads of python -m frill.qa.pin_load, to compare with")
    deck.add_argument("--report", required=True)
    deck = decks.add_parser("restoration", help="switch-level verdicts on every legal vector")
    deck.add_argument("--profile", required=True)
    deck.add_argument("--rules", default=str(rules.DEFAULT))
    deck.add_argument("--netlist", nargs="+", required=True)
    deck.add_argument("--report", required=True)
    return main


def portable(word):
    """A path as the report prints it: from the repository, or from $PDK_ROOT."""
    kit = os.environ.get("PDK_ROOT")
    if kit and word.startswith(kit.rstrip("/") + "/"):
        return "$PDK_ROOT" + word[len(kit.rstrip("/")):]
    root = f"{rules.ROOT}/"
    word = word[len(root):] if word.startswith(root) else word
    return shlex.quote(word)


def main(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    command = "python -m frill.qa " + " ".join(portable(word) for word in argv)
    module = DECKS[options.deck]
    pairs, extra = None, None
    try:
        profile = inputs.profile(options.rules, options.profile, module.REQUIRED)
        if options.deck == "restoration":
            cells, findings, notes, extra, _ = module.run(profile, options.netlist)
        elif options.deck == "pairing":
            cells, findings, notes, pairs = module.run(profile, options.lef, options.netlist, options.measured)
            if options.gds:
                pairing.place(findings, profile, options.gds)
        else:
            cells, findings, notes = module.run(profile, options.gds, options.lef)
        report.write(options.report, module.DECK, options.profile, cells, findings, command, notes,
                     profile.data.get("reasons"), pairs,
                     layout=options.deck == "template" or bool(getattr(options, "gds", None)), extra=extra)
    except QAError as error:
        print(f"frill.qa {options.deck}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash is never read as findings: the deck did not finish
        print(f"frill.qa {options.deck}: the deck stopped on {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for finding in sorted(findings, key=lambda finding: (finding.cell, finding.rule)):
        print(f"{finding.cell}: {finding.rule}: {finding.text}")
    print(f"frill.qa {options.deck}: {len(cells)} cells, {len(findings)} finding{'' if len(findings) == 1 else 's'}, "
          f"report in {options.report}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
