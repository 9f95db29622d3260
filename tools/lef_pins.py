#!/usr/bin/env python3
# Pin table from a LEF
import argparse
import sys


# blocks of a technology LEF, and whether a name follows the keyword
BLOCKS = {"UNITS": False, "PROPERTYDEFINITIONS": False, "SPACING": False, "SITE": True, "LAYER": True, "VIA": True,
          "VIARULE": True, "NONDEFAULTRULE": True}


class LefError(Exception):
    pass


class Reader:
    def __init__(self, text):
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in line.split("#", 1)[0].replace(";", " ; ").split():
                self.words.append((number, word))
        self.position = 0

    def next(self, inside):
        if self.position >= len(self.words):
            raise LefError(f"the file ends inside {inside}")
        self.line, word = self.words[self.position]
        self.position += 1
        return word

    def done(self):
        return self.position >= len(self.words)

    def statement(self, inside):
        # Return the words up to the next semicolon
        words = []
        while True:
            word = self.next(inside)
            if word == ";":
                return words
            words.append(word)

    def numbers(self, words, count, what):
        if len(words) != count:
            raise LefError(f"line {self.line}: {what} has {len(words)} values, not {count}")
        try:
            return [float(word) for word in words]
        except ValueError:
            raise LefError(f"line {self.line}: {what} is not numeric: {' '.join(words)}") from None

    def end(self, name, inside):
        word = self.next(inside)
        if word != name:
            raise LefError(f"line {self.line}: END {word} closes {inside}")


def read_port(reader, pin):
    shapes = []
    layer = None
    while True:
        word = reader.next(f"a port of pin {pin}")
        if word == "END":
            return shapes
        words = reader.statement(f"a port of pin {pin}")
        if word == "LAYER":
            if not words:
                raise LefError(f"line {reader.line}: LAYER without a name in pin {pin}")
            layer = words[0]
        elif word == "RECT":
            if words[:1] == ["MASK"]:
                words = words[2:]
            if layer is None:
                raise LefError(f"line {reader.line}: RECT before any LAYER in pin {pin}")
            x1, y1, x2, y2 = reader.numbers(words, 4, f"RECT of pin {pin}")
            if x1 >= x2 or y1 >= y2:
                raise LefError(f"line {reader.line}: empty RECT in pin {pin}")
            shapes.append((layer, (x1, y1, x2, y2)))
        elif word in ("POLYGON", "PATH", "VIA"):
            raise LefError(f"line {reader.line}: {word} in pin {pin} can't be shown as a rectangle")


def read_pin(reader, name):
    pin = {"name": name, "direction": None, "use": None, "shapes": []}
    while True:
        word = reader.next(f"pin {name}")
        if word == "END":
            reader.end(name, f"pin {name}")
            break
        if word == "PORT":
            pin["shapes"].extend(read_port(reader, name))
            continue
        words = reader.statement(f"pin {name}")
        if word == "DIRECTION":
            pin["direction"] = " ".join(words)
        elif word == "USE":
            pin["use"] = " ".join(words)
    for key in ("direction", "use"):
        if not pin[key]:
            raise LefError(f"pin {name} has no {key.upper()}")
    if not pin["shapes"]:
        raise LefError(f"pin {name} has no rectangle")
    return pin


def read_macro(reader, name):
    macro = {"name": name, "size": None, "origin": (0.0, 0.0), "pins": []}
    while True:
        word = reader.next(f"macro {name}")
        if word == "END":
            reader.end(name, f"macro {name}")
            break
        if word == "PIN":
            macro["pins"].append(read_pin(reader, reader.next(f"macro {name}")))
        elif word == "OBS":
            # skip the obstruction block
            while reader.next(f"the obstructions of {name}") != "END":
                pass
        elif word == "SIZE":
            words = reader.statement(f"macro {name}")
            if len(words) != 3 or words[1] != "BY":
                raise LefError(f"line {reader.line}: SIZE of {name} is not 'W BY H'")
            macro["size"] = tuple(reader.numbers([words[0], words[2]], 2, f"SIZE of {name}"))
        elif word == "ORIGIN":
            macro["origin"] = tuple(reader.numbers(reader.statement(f"macro {name}"), 2, f"ORIGIN of {name}"))
        else:
            reader.statement(f"macro {name}")
    if macro["size"] is None:
        raise LefError(f"macro {name} has no SIZE")
    if not macro["pins"]:
        raise LefError(f"macro {name} has no pins")
    return macro


def read_lef(text):
    reader = Reader(text)
    macros = []
    while not reader.done():
        word = reader.next("the library")
        if word == "MACRO":
            macros.append(read_macro(reader, reader.next("the library")))
        elif word == "END":
            if reader.next("the library") == "LIBRARY":
                break
            raise LefError(f"line {reader.line}: END outside a macro")
        elif word in BLOCKS:
            # skip a technology block up to its own END
            close = reader.next(f"a {word} block") if BLOCKS[word] else word
            while not (reader.next(f"{word} {close}") == "END" and reader.next(f"{word} {close}") == close):
                pass
        else:
            reader.statement("the library")
    if not macros:
        raise LefError("no MACRO in the file")
    return macros


def pin_rows(macro):
    # Give each rectangle from the macro's lower left corner, which is where ORIGIN puts (0, 0)
    dx, dy = macro["origin"]
    rows = []
    for pin in macro["pins"]:
        for layer, (x1, y1, x2, y2) in sorted(pin["shapes"], key=lambda shape: (shape[1][0], shape[1][1])):
            rows.append((pin["name"], pin["direction"], pin["use"], layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)))
    return rows


def table(macro, source):
    width, height = macro["size"]
    lines = [f".. Generated by tools/lef_pins.py from {source}.", "",
             f".. list-table:: Pins of {macro['name']} ({width:.3f} x {height:.3f} um)", "   :header-rows: 1", "",
             "   * - Pin", "     - Direction", "     - Use", "     - Layer", "     - Rectangle (um)"]
    for name, direction, use, layer, (x1, y1, x2, y2) in pin_rows(macro):
        lines += [f"   * - {name}", f"     - {direction}", f"     - {use}", f"     - {layer}",
                  f"     - ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pin locations of a LEF macro as an rst table")
    parser.add_argument("lef")
    parser.add_argument("--macro", help="the macro to list, if the file holds more than one")
    parser.add_argument("--output", help="rst file to write (default: print)")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.lef}", file=sys.stderr)
    try:
        with open(arguments.lef) as file:
            macros = read_lef(file.read())
        if arguments.macro:
            chosen = [macro for macro in macros if macro["name"] == arguments.macro]
            if not chosen:
                raise LefError(f"no macro {arguments.macro}")
        elif len(macros) > 1:
            raise LefError("more than one macro, name one with --macro")
        else:
            chosen = macros
    except (OSError, LefError) as error:
        print(f"lef_pins: {arguments.lef}: {error}", file=sys.stderr)
        return 1

    macro = chosen[0]
    text = table(macro, arguments.lef)
    if arguments.output:
        with open(arguments.output, "w") as file:
            file.write(text)
        print(f"wrote {len(pin_rows(macro))} pin rectangles of {macro['name']} to {arguments.output}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
