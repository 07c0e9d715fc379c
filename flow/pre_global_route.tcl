proc pin_access { args } {
  puts "pin_access left to detailed_route"
}
