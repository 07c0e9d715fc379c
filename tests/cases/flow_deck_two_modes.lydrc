<text>
tiles(1000.um)
tile_borders(1.um)

deep
deep

threads(4)
verbose(true)

met1 = polygons(68, 20)
met1.space(0.14).output("m1.2", "m1.2 : min. met1 spacing : 0.14um")
# threads(8) in a comment is left alone
</text>
