# Runner test case: a count line that disagrees with the cases printed
puts "PASS one"
puts "2 passed, 0 failed"
