# ==============================================================================
# stamp.py    Commit stamp in the text chunks of a layout PNG
# ==============================================================================

import re
import subprocess

from PIL import Image, PngImagePlugin

FIELDS = {
    "commit": re.compile(r"[0-9a-f]{7,40}(-dirty)?"),
    "cell":   re.compile(r"[A-Za-z_]\w*"),
    "size":   re.compile(r"\d+\.\d+ x \d+\.\d+ um"),
}


class StampError(ValueError):
    pass


def revision(root, paths=(".",), untracked=True):
    """Return the short HEAD and whether files under paths differ from it."""
    def git(*arguments):
        try:
            return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                                  check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError) as error:
            raise StampError(f"cannot read the commit with git ({error})") from None

    status = ["status", "--porcelain"] + ([] if untracked else ["--untracked-files=no"])
    return git("rev-parse", "--short", "HEAD"), bool(git(*status, "--", *paths))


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
