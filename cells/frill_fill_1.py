# frill_fill_1: rails, NWell and pSD, continuous with the logic cells beside it

LEF_CLASS = "CORE SPACER"


def draw(cell):
    cell.frame(sites=1)
