# =============================================================================
# generated.py  --  command line and writing shared by the generators
# =============================================================================

import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write(outputs, root):
    """Write {relative path: text} under root, byte for byte."""
    root = pathlib.Path(root)
    for path, body in outputs.items():
        target = root / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(body.encode())
        print(f"wrote {target}")


def main(outputs, description, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT,
                        help="folder that receives the files (default: the repository)")
    write(outputs(), parser.parse_args(argv).out)
    return 0
