proc pin_access { args } {
  puts "pin_access left to detailed_route"
}

# Antennas are repaired here with a 30% margin on the ratio. At the stock margin the routed
# wires still broke the rule on one or two nets, and the detailed router ran a second time
# after the post-route diodes went in (about 95 s of CPU).
rename repair_antennas stock_repair_antennas
proc repair_antennas { args } {
  stock_repair_antennas -ratio_margin 30 {*}$args
}
