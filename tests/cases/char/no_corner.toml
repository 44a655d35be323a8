# characteriser test: a configuration that names no corner
name = "nocorner"

[library]
cells = ["upclat_buf_1"]
bias = {VBN = "open"}
fixture = "Iref VDD IREF 50u"
