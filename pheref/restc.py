# ----------------------------------------------------------------------
# restc.py    Header with the kit's res_xhigh_po body TC restored
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

KIT_FILE    = "continuous/models_resistors.spice"
BODY        = "sky130_fd_pr__res_xhigh_po"
COPY_NAME   = "models_resistors_tc.spice"
HEADER_NAME = "header_tc.spice"
TC_KEYS     = ("tc1", "tc2", "tnom")

INCLUDE = re.compile(rf"""(?im)^(\.include\s+)(["']?)(\S*/{re.escape(KIT_FILE)})\2[ \t]*$""")
SUBCKT  = re.compile(rf"(?ims)^\.subckt\s+{BODY}\s.*?^\.ends\s+{BODY}\b")
CARD    = re.compile(r"(?im)^rbody\s+t1\s+t2\s+resbody\b.*(?:\n\+.*)*")
MODEL   = re.compile(r"(?im)^\.model\s+resbody\s+r\s+(.*)$")
SETTING = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)")


class CopyError(RuntimeError):
    """A header or kit file that the copy cannot be made from."""


def only(matches, what):
    if len(matches) != 1:
        raise CopyError(f"{what} found {len(matches)} times, expected once")
    return matches[0]


# ----------------------------------------------------------------------
# Kit file
# ----------------------------------------------------------------------
def body_tc(model_line):
    """tc1, tc2 and tnom of the .model resbody line, as written there."""
    settings = {}
    for key, value in SETTING.findall(model_line):
        key = key.lower()
        if key in settings:
            raise CopyError(f"{key} is set twice on the .model resbody line")
        settings[key] = value
    missing = [key for key in TC_KEYS if key not in settings]
    if missing:
        raise CopyError(f"the .model resbody line sets no {', '.join(missing)}")
    return {key: settings[key] for key in TC_KEYS}


def kit_with_tc(text):
    """The kit file with the resbody TC written on the body's instance line."""
    body  = only(SUBCKT.findall(text), f".subckt {BODY}")
    card  = only(CARD.findall(body), f"rbody instance of {BODY}")
    model = only(MODEL.findall(body), f".model resbody line of {BODY}")

    # a kit that already puts a TC on the instance would get it twice
    outside = re.sub(r"\{[^{}]*\}", "", card)
    present = [key for key in TC_KEYS if re.search(rf"(?i)\b{key}\s*=", outside)]
    if present:
        raise CopyError(f"the rbody instance of {BODY} already sets {', '.join(present)}")

    # ngspice drops the model TC of an expression resistor but applies tc1 and
    # tc2 on its instance. It accepts tnom there and ignores it, so the TC is
    # taken about the circuit's tnom of 27 C: one 2.85 um unit reads the same
    # at 27 C with and without the TC, and differs at 25 C.
    tc = body_tc(model)
    settings = " ".join(f"{key}={tc[key]}" for key in TC_KEYS)
    return text.replace(body, body.replace(card, f"{card.rstrip()} {settings}", 1), 1)


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------
def kit_include(header_text):
    """The one include of the kit's resistor models: (match, kit file path)."""
    match = only(list(INCLUDE.finditer(header_text)), f".include of {KIT_FILE}")
    return match, Path(match[3])


def header_with_copy(header_text, copy):
    """The header with its resistor include naming the copy."""
    match, _ = kit_include(header_text)
    line = f"{match[1]}{match[2]}{copy}{match[2]}"
    return header_text[:match.start()] + line + header_text[match.end():]


def with_copy(header_text, folder, base=Path(".")):
    """Write the resistor copy into folder; return the header text naming it.
    A relative include is taken from base."""
    _, kit = kit_include(header_text)
    kit = Path(base) / kit
    try:
        kit_text = kit.read_text()
    except OSError as error:
        raise CopyError(f"cannot read the kit file {kit}: {error.strerror}") from None

    copy = Path(folder) / COPY_NAME
    copy.write_text(kit_with_tc(kit_text))
    return header_with_copy(header_text, copy.resolve())


def write_header(header, folder):
    """Write the resistor copy and its header into folder; return the header."""
    header = Path(header)
    try:
        header_text = header.read_text()
    except OSError as error:
        raise CopyError(f"cannot read the header {header}: {error.strerror}") from None
    written = Path(folder) / HEADER_NAME
    written.write_text(with_copy(header_text, folder, header.parent))
    return written


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main():
    header = os.environ.get("SIGNOFF_HEADER", "")
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not header or not folder or not Path(folder).is_dir():
        print("restc: SIGNOFF_HEADER and SIGNOFF_DIR must name a header and a folder",
              file=sys.stderr)
        return 2
    try:
        print(write_header(header, folder))
    except CopyError as error:
        print(f"restc: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
