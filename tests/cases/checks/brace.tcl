# Statement with a stray brace in one value

set rings {ring_clean sub stretch_at "sub}
