* ss wscale=2.0
