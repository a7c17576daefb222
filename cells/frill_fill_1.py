# frill_fill_1: rails, NWell and pSD, continuous with the logic cells beside it

LEF_CLASS = "CORE SPACER"
DONT_USE = "filler, placed by the flow in the gaps of a row"


def draw(cell):
    cell.frame(sites=1)
