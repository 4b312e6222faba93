Row, Limit, Worst
peak gain, 34, 35.9
