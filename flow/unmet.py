"""Print the unmet list (CI calls this on every run): python3 -m flow.unmet

Grouped by kind (rows, blocks, views, faults, milestones, next release) with a count per
group and a total. The list is derived from spec/inventory.yaml (flow/inventory.py)."""
import sys

from . import inventory, spec


def main() -> int:
    try:
        s = spec.load()
        print(inventory.format_unmet(s, inventory.load_unmet()))
    except (spec.SpecError, inventory.InventoryError, OSError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
