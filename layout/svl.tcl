proc draw_svl {} {}
