# Slack read from the extraction was 0.16 ns too hopeful

flow/slack.tcl first extracted the routed controller and then read the SDC in the same session, and gave a worst slack of +0.052 ns at the slow corner, while the flow's own final report on the same layout gave -0.11 ns.
Reading the flow's SPEF of that layout into a session with the same SDC gave -0.107 ns, with a clock latency of 0.43 ns against 0.33 ns in the first session.
A load set after an extraction in the same session is timed wrongly until the SPEF is read again, and the SDC sets loads and driving cells.

Fix: the script reads the SDC first, extracts, writes the SPEF and reads it back before timing, and then agrees with the flow's final report.
The flow's timing repair works on estimated wires, which came out about 0.15 ns more hopeful than the extraction at the slow corner, so SETUP_SLACK_MARGIN is 0.15 ns.
