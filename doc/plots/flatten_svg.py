#!/usr/bin/env python3
"""Inlines the CSS classes of an xschem SVG, which ImageMagick's own SVG reader cannot follow."""
import re
import sys


def main(source, target):
    text = open(source).read()
    classes = {name: " ".join(style.split()) for name, style in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}
    if not classes:
        raise SystemExit(f"error: {source} holds no xschem layer styles")
    text = re.sub(r"<style.*?</style>", "", text, flags=re.S)
    text = re.sub(r'class="(l\d+)"( style="([^"]*)")?',
                  lambda match: f'style="{classes[match.group(1)]} {match.group(3) or ""}"', text)
    open(target, "w").write(text.replace("<svg ", '<svg font-family="DejaVu Sans" ', 1))


if __name__ == "__main__":
    main(*sys.argv[1:])
