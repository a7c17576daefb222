# outer_landing_yx: as outer_landing, with the Via1_YX landing (metal ends across the track)

ALONG = "y"


def draw(cell):
    cell.frame(sites=2)
    for track in cell.template["access"]["outer_tracks"]:
        cell.cuts("Via1", "Metal1", x=cell.template.column_x(0), y=cell.template.track_y(track), along=ALONG)
