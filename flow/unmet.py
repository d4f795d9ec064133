"""Print the unmet list (CI calls this on every run): python3 -m flow.unmet"""
import sys

from . import gates, spec


def main() -> int:
    try:
        s = spec.load()
        print(gates.format_unmet(s, gates.load_unmet()))
    except (spec.SpecError, OSError, KeyError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
