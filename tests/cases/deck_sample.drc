# Excerpt in the form of the kit's KLayout deck, written for the parser tests
poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
li.with_area(nil, 0.0561).output("li.6", "li.6 : min. li area : 0.0561um²")
licon.not_interacting(x).output("licon.1", "licon.1 : licon should be rectangle")
diff.width(0.42).output("difftap.2", "difftap.2: min. gate width : 0.42um")
diff.width(0.36).output("difftap.2", "difftap.2: min. gate inside areaid.sc width : 0.36um")
