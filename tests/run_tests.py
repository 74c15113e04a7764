#!/usr/bin/env python3
"""Test runner for the project's own measurements and scripts."""
import importlib.util
import pathlib
import sys
import traceback

HERE = pathlib.Path(__file__).resolve().parent


def main():
    passed = failed = 0
    misses = []
    for path in sorted(HERE.glob("test_*.py")):
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        known = set(getattr(module, "KNOWN_MISSES", ()))
        for name in sorted(n for n in dir(module) if n.startswith("test_")):
            label = f"{path.stem}.{name}"
            try:
                getattr(module, name)()
            except Exception:
                if name in known:
                    misses.append(label)
                    print(f"miss {label} (listed)")
                    continue
                failed += 1
                print(f"FAIL {label}")
                traceback.print_exc()
            else:
                passed += 1
                print(f"ok   {label}")
    for label in misses:
        print(f"listed miss: {label}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
