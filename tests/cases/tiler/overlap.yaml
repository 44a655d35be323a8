# Tiler case: the divider slice's buffer starts 0.48 um before the divider ends
slices:
  tie:
    - {name: tie, cell: upclat_endcap_tie, x: 0}
  bias:
    - {name: bias, cell: upclat_bias_1, x: 0}
  input:
    - {name: receiver, cell: upclat_rx_1, x: 0}
    - {name: first, cell: upclat_buf_1, x: 23.52}
    - {name: second, cell: upclat_buf_1, x: 36.96}
  divider:
    - {name: divider, cell: upclat_div2_1, x: 0}
    - {name: buffer, cell: upclat_buf_1, x: 52.32}
  retiming:
    - {name: buffer, cell: upclat_buf_1, x: 0}
    - {name: second, cell: upclat_buf_1, x: 13.44}
    - {name: flop, cell: upclat_dff_1, x: 26.88}
    - {name: output, cell: upclat_buf_1, x: 79.68}
  cap:
    - {name: cap, cell: upclat_endcap, x: 0}

# Divider slices of each macro
macros:
  upclat_clkdiv2: 1
  upclat_clkdiv4: 2
  upclat_clkdiv8: 3
