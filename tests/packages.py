import importlib.metadata as metadata
import re
import sys

PIN = re.compile(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9][A-Za-z0-9.+!_-]*)")


def normal(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def read(path):
    pins = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            match = PIN.fullmatch(text)
            if not match:
                raise ValueError(f"{path}:{number}: not a pin of the form name==version: {text}")
            name = normal(match.group(1))
            if name in pins:
                raise ValueError(f"{path}:{number}: {name} is pinned twice")
            pins[name] = match.group(2)
    if not pins:
        raise ValueError(f"{path} pins no package")
    return pins


def wrong(pins):
    found = []
    for name, version in sorted(pins.items()):
        try:
            installed = metadata.version(name)
        except metadata.PackageNotFoundError:
            found.append(f"{name} {version} is not installed")
            continue
        if installed != version:
            found.append(f"{name} {version} is pinned but {installed} is installed")
    return found


def main(path):
    try:
        found = wrong(read(path))
    except (OSError, ValueError) as error:
        print(f"packages: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"packages: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: packages.py REQUIREMENTS")
    sys.exit(main(sys.argv[1]))
