proc char::ant_jobs {args} { error "not yet" }
proc char::ant_model {args} { error "not yet" }
