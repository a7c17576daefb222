# outer_landing: a Via1_XX landing (metal ends along the track) on Metal1 tracks 1 and 10 under Metal2 column 0

ALONG = "x"


def draw(cell):
    cell.frame(sites=2)
    for track in cell.template["access"]["outer_tracks"]:
        cell.cuts("Via1", "Metal1", x=cell.template.column_x(0), y=cell.template.track_y(track), along=ALONG)
