# Runner test case: a listed miss that fails, beside one that passes
puts "PASS one"
puts "FAIL two: deliberately failing"
puts "1 passed, 1 failed"
exit 1
