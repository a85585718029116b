# ==============================================================================
# stamp.py    Commit stamp in the text chunks of a layout PNG
# ==============================================================================

import re

from PIL import Image, PngImagePlugin

FIELDS = {
    "commit": re.compile(r"[0-9a-f]{7,40}(-dirty)?"),
    "cell":   re.compile(r"[A-Za-z_]\w*"),
    "size":   re.compile(r"\d+\.\d+ x \d+\.\d+ um"),
}


class StampError(ValueError):
    pass


def checked(fields):
    for key, pattern in FIELDS.items():
        value = fields.get(key)
        if value is None:
            raise StampError(f"no {key} in the stamp")
        if not pattern.fullmatch(value):
            raise StampError(f"stamp field {key} reads {value!r}")
    return {key: fields[key] for key in FIELDS}


def save(image, path, fields):
    info = PngImagePlugin.PngInfo()
    for key, value in checked(fields).items():
        info.add_text(key, value)
    image.save(path, format="PNG", pnginfo=info, optimize=True)


def load(path):
    """Return the commit, cell and size fields stamped into a PNG."""
    try:
        with Image.open(path) as image:
            if image.format != "PNG":
                raise StampError(f"a {image.format} image, not a PNG")
            image.load()
            fields = dict(image.text)
    except FileNotFoundError:
        raise StampError("not found") from None
    except (OSError, SyntaxError) as error:
        raise StampError(f"not a readable PNG ({error})") from None
    return checked(fields)
