# frill_fill_4: rails, NWell and pSD, continuous with the logic cells beside it

LEF_CLASS = "CORE SPACER"


def draw(cell):
    cell.frame(sites=4)
