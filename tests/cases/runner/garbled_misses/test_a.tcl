# Runner test case: two passing cases
puts "PASS one"
puts "PASS two"
puts "2 passed, 0 failed"
