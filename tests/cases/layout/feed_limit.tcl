set feed_step 7.75
