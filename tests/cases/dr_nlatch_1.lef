# Case for etsdr list: a MACRO with its SIZE, written for the test
VERSION 5.7 ;
MACRO dr_nlatch_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SITE unithddbl ;
END dr_nlatch_1
END LIBRARY
