puts "no layout from this macro"
