# python3 -m gaintk

from gaintk.cli import main

main()
